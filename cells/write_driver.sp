* ==============================================================================
* write_driver.sp  -  stacked NMOS data-line pull-down
* ==============================================================================
* wr_en is we_en AND the decoder's done, gated once for all slices, so no data
* line is pulled before the selected word line can open.

.subckt write_driver dl dlb wdata wdata_n wr_en vss

* dl side, writes 0
XMN1  dl   wdata_n  n1   vss  sg13_lv_nmos w=1.0u l=0.13u ng=1   $ two in series; pulls dl to 0.1 V within the write half at ss_cold
XMN2  n1   wr_en    vss  vss  sg13_lv_nmos w=1.0u l=0.13u ng=1

* dlb side, writes 1
XMN3  dlb  wdata    n2   vss  sg13_lv_nmos w=1.0u l=0.13u ng=1
XMN4  n2   wr_en    vss  vss  sg13_lv_nmos w=1.0u l=0.13u ng=1

.ends write_driver
