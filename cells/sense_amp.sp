* ==============================================================================
* sense_amp.sp  -  decoupled-latch current-controlled sense amplifier
* ==============================================================================
* While iso is low the decoupling PMOS join sa and sab to the data lines, so
* the latch nodes take the data-line split before sensing. iso is se OR we_en:
* it rises with se in a read and isolates the latch while the tail turns on,
* and it keeps the latch off the written data line through a write. The branch of sa is steered by dlb, so sa falls when dl is
* the lower line.
*
* The tail is driven from a copy of se delayed by two inverters. With both on
* se, the tail conducted while the decoupling PMOS were still on and pulled
* both data lines 0.35 V down at the sense instant.

.subckt sense_amp dl dlb se iso sa sab vdd vss

* decoupling
XMPD1  sa   iso  dl   vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1   $ 0.2 ns to copy the split, small junction on sa
XMPD2  sab  iso  dlb  vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1   $ matched to XMPD1

* cross-coupled latch
XMP1   sa   sab  vdd  vdd  sg13_lv_pmos w=2.0u l=0.5u  ng=1   $ 1 um2, pair sigma 3.1 mV
XMP2   sab  sa   vdd  vdd  sg13_lv_pmos w=2.0u l=0.5u  ng=1   $ matched to XMP1
XMN1   sa   sab  n1   vss  sg13_lv_nmos w=2.0u l=0.5u  ng=1   $ 1 um2, cascoded by the input pair
XMN2   sab  sa   n2   vss  sg13_lv_nmos w=2.0u l=0.5u  ng=1   $ matched to XMN1

* input pair
XMN3   n1   dlb  tail vss  sg13_lv_nmos w=2.0u l=0.5u  ng=2   $ 1 um2, pair sigma 5.5 mV; half the gate charge kicked into dl at se
XMN4   n2   dl   tail vss  sg13_lv_nmos w=2.0u l=0.5u  ng=2   $ matched to XMN3

* tail and its delayed enable
XMP6   se_b se   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN6   se_b se   vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP7   se_d se_b vdd  vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1
XMN7   se_d se_b vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMN5   tail se_d vss  vss  sg13_lv_nmos w=4.0u l=0.13u ng=2   $ 230 uA/um at ss_cold (tables), pair sources near ground

.ends sense_amp
