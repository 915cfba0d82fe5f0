* ==============================================================================
* bitcell.sp  -  6T SRAM bitcell
* ==============================================================================
* The NMOS stay at minimum length on purpose. In sg13_lv their off current
* rises with L (reverse short-channel effect, 2.1 nA at 0.13 um against 7 nA
* at 0.2 um for W = 0.3 um at ff, 1.32 V, 125 C), so only the pull-ups are
* lengthened to save leakage. Below about 0.3 um of width the devices also get
* stronger per micron as they narrow, so the access device is not made
* narrower than 0.2 um to raise the cell ratio.

.subckt bitcell bl blb wl vdd vss

* half cell on q
XPD1  q    qb  vss  vss  sg13_lv_nmos w=0.35u l=0.13u ng=1   $ cell ratio 1.75, read SNM at ff 125 C
XPU1  q    qb  vdd  vdd  sg13_lv_pmos w=0.40u l=0.50u ng=1   $ long L for leakage, W for read SNM; pull-up ratio 0.52
XAX1  bl   wl  q    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1   $ read current about 36 uA at sf_cold

* half cell on qb, matched
XPD2  qb   q   vss  vss  sg13_lv_nmos w=0.35u l=0.13u ng=1   $ as XPD1
XPU2  qb   q   vdd  vdd  sg13_lv_pmos w=0.40u l=0.50u ng=1   $ as XPU1
XAX2  blb  wl  qb   vss  sg13_lv_nmos w=0.20u l=0.13u ng=1   $ as XAX1

.ends bitcell
