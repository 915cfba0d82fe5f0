* ==============================================================================
* write_driver.sp  -  stacked NMOS data-line pull-down
* ==============================================================================
* The stack conducts only while we_en and the decoder's done are both high, so
* no data line is pulled before the selected word line can open.

.subckt write_driver dl dlb wdata wdata_n we_en done vss

* dl side, writes 0
XMN1  dl   wdata_n  n1   vss  sg13_lv_nmos w=1.0u l=0.13u ng=1   $ three in series; pulls dl to 0.1 V within the write half at ss_cold
XMN2  n1   we_en    n2   vss  sg13_lv_nmos w=1.0u l=0.13u ng=1
XMN3  n2   done     vss  vss  sg13_lv_nmos w=1.0u l=0.13u ng=1

* dlb side, writes 1
XMN4  dlb  wdata    n3   vss  sg13_lv_nmos w=1.0u l=0.13u ng=1
XMN5  n3   we_en    n4   vss  sg13_lv_nmos w=1.0u l=0.13u ng=1
XMN6  n4   done     vss  vss  sg13_lv_nmos w=1.0u l=0.13u ng=1

.ends write_driver
