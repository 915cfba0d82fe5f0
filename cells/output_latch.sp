* ==============================================================================
* output_latch.sp  -  read data latch and dout driver
* ==============================================================================
* The detectors switch only once a latch node is well below vdd/2, so the common
* fall of sa and sab before the sense amplifier resolves sets nothing.

.subckt output_latch sa sab se dout vdd vss

* low-threshold detectors
XMP1  set    sa     vdd   vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1   $ weak pull-up puts the trip point near 0.45 to 0.5 V
XMN1  set    sa     vss   vss  sg13_lv_nmos w=1.0u  l=0.13u ng=1
XMP2  reset  sab    vdd   vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1   $ matched to XMP1
XMN2  reset  sab    vss   vss  sg13_lv_nmos w=1.0u  l=0.13u ng=1

* gated writes into the store
XMN3  q      set    n1    vss  sg13_lv_nmos w=1.0u  l=0.13u ng=1   $ overpowers the weak store
XMN4  n1     se     vss   vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1   $ small load on se
XMN5  qb     reset  n2    vss  sg13_lv_nmos w=1.0u  l=0.13u ng=1
XMN6  n2     se     vss   vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1

* weak store
XMP7  qb     q      vdd   vdd  sg13_lv_pmos w=0.3u  l=0.26u ng=1   $ long, so the gated pull-downs win
XMN7  qb     q      vss   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMP8  q      qb     vdd   vdd  sg13_lv_pmos w=0.3u  l=0.26u ng=1
XMN8  q      qb     vss   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1

* dout driver
XMP9  dout   qb     vdd   vdd  sg13_lv_pmos w=2.0u  l=0.13u ng=2   $ 20 fF, a kit buffer and wire in 0.1 ns
XMN9  dout   qb     vss   vss  sg13_lv_nmos w=1.0u  l=0.13u ng=1

.ends output_latch
