* ==============================================================================
* slice.sp  -  one bit: two columns, sense path and output latch
* ==============================================================================
* col high selects the column of the core (column 2b+1), col low the other.
* The core is drawn, so its wiring comes from its extraction; the other
* column carries the partner's wiring from the extraction of two slices.

.subckt slice wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n col col_n se iso wdata wdata_n wr_en dout vdd vss

XCORE  bl  blb  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n col col_n dl dlb se iso sa sab wdata wdata_n wr_en vdd vss column_core
XOTHER obl oblb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n col_n col dl dlb vdd vss column
XOL    sa  sab  se  dout  vdd  vss  output_latch

* bit-line neighbours in the row, from the same extraction
XCNBL  bl   obl  cparasitic c=1.08f   $ across the slice axis, through the shield
XCNBLB blb  vss  cparasitic c=1.08f   $ the next slice's partner, taken to ground

.ends slice
