* ==============================================================================
* column_core.sp  -  column with data-line precharge, sense amplifier, driver
* ==============================================================================
* This is the drawn core: column 15 (bit 7, selected by col high). It holds
* devices only, because its wires come from the extraction of its layout.

.subckt column_core bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sel sel_n dl dlb se iso sa sab wdata wdata_n wr_en vdd vss

XCOL   bl  blb  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sel sel_n dl dlb vdd vss column_cells
XDPRE  dl  dlb  pre_n  vdd  precharge
XSA    dl  dlb  se  iso  sa  sab  vdd  vss  sense_amp
XWD    dl  dlb  wdata  wdata_n  wr_en  vss  write_driver

.ends column_core
