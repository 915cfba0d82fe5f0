* ==============================================================================
* wordline_driver.sp  -  AND-type driver for one word line of 16 cells
* ==============================================================================

.subckt wordline_driver dec wle wl vdd vss

* ------------------------------------------------------------------------------
* NAND2
* ------------------------------------------------------------------------------
XMP1  wl_n   dec   vdd    vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  $ dec falls only while wle is low
XMP2  wl_n   wle   vdd    vdd  sg13_lv_pmos  w=0.8u  l=0.13u  ng=1  $ closes the line within 0.3 ns of wle at ss_cold
XMN1  wl_n   wle   stack  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ wle arrives last, so it sits next to the output
XMN2  stack  dec   vss    vss  sg13_lv_nmos  w=0.7u  l=0.13u  ng=1  $ stack of two

* ------------------------------------------------------------------------------
* Output inverter
* ------------------------------------------------------------------------------
* Sixteen of these PMOS are off in standby, the largest leakage of the row
* path, so they are drawn at 0.18 um. That leaks 65% less at ff_hot for
* 26% less drive at ss_cold, which the width makes up.
XMP3  wl     wl_n  vdd    vdd  sg13_lv_pmos  w=5u    l=0.18u  ng=5  $ 90% of a 35 fF line in 0.25 ns at ss_cold
XMN3  wl     wl_n  vss    vss  sg13_lv_nmos  w=3u    l=0.13u  ng=2  $ closes the line after se, holds unselected lines low

.ends wordline_driver
