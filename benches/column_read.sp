column_read  -  one column written and read through the sense amplifier
* ==============================================================================
* column_read.sp  -  one column written and read through the sense amplifier
* ==============================================================================
* Row 5 of one column gets 0, is read, gets 1 and is read again. The strobes
* come from kit buffers with 100 ps edges, so this bench times the column alone.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/bitcell.sp
.include ../cells/precharge.sp
.include ../cells/column_mux.sp
.include ../cells/sense_amp.sp
.include ../cells/write_driver.sp
.include ../cells/output_latch.sp
.include ../cells/column_cells.sp
.include ../cells/column_wires.sp
.include ../cells/column.sp

.param vdd=1.2
.csparam half={vdd/2}
.options method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supply and strobes
* ------------------------------------------------------------------------------
VDD      vdd  0  {vdd}

Vpre_n   pre_n_in 0 pwl(0n 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 12n 0 12.1n {vdd} 17n {vdd} 17.1n 0 22n 0 22.1n {vdd} 27n {vdd} 27.1n 0 32n 0 32.1n {vdd} 37n {vdd} 37.1n 0)
Vwl      wl_in    0 pwl(0n 0 2.8n 0 2.9n {vdd} 7n {vdd} 7.1n 0 12.8n 0 12.9n {vdd} 13.4n {vdd} 13.5n 0 22.8n 0 22.9n {vdd} 27n {vdd} 27.1n 0 32.8n 0 32.9n {vdd} 33.4n {vdd} 33.5n 0)
Vse      se_in    0 pwl(0n 0 13.4n 0 13.5n {vdd} 17n {vdd} 17.1n 0 33.4n 0 33.5n {vdd} 37n {vdd} 37.1n 0)
Vwe_en   we_en_in 0 pwl(0n 0 2.3n 0 2.4n {vdd} 7n {vdd} 7.1n 0 22.3n 0 22.4n {vdd} 27n {vdd} 27.1n 0)
Vdone    done_in  0 pwl(0n 0 2.6n 0 2.7n {vdd} 7n {vdd} 7.1n 0 12.6n 0 12.7n {vdd} 17n {vdd} 17.1n 0 22.6n 0 22.7n {vdd} 27n {vdd} 27.1n 0 32.6n 0 32.7n {vdd} 37n {vdd} 37.1n 0)
Vwdata   wdata_in 0 pwl(0n 0 18n 0 18.1n {vdd} 38n {vdd} 38.1n 0)

XBPRE    pre_n    pre_n_in  vdd 0 sg13g2_buf_4
XBWL     wl5      wl_in     vdd 0 sg13g2_buf_4
XBSE     se       se_in     vdd 0 sg13g2_buf_2
XBWE     we_en    we_en_in  vdd 0 sg13g2_buf_2
XBDONE   done     done_in   vdd 0 sg13g2_buf_2

* write enable after done, and the latch isolated from a written line
XWREN    wr_en    we_en  done  vdd 0 sg13g2_and2_1
XISO     iso      se     we_en vdd 0 sg13g2_or2_1
XBWD     wdata    wdata_in  vdd 0 sg13g2_buf_2
XBWDN    wdata_n  wdata_in  vdd 0 sg13g2_inv_2

* ------------------------------------------------------------------------------
* Column, data lines and read path
* ------------------------------------------------------------------------------
XCOL  bl blb 0 0 0 0 0 wl5 0 0 0 0 0 0 0 0 0 0 pre_n vdd 0 dl dlb vdd 0 column
XDPRE dl dlb pre_n vdd precharge
XSA   dl dlb se iso sa sab vdd 0 sense_amp
XWD   dl dlb wdata wdata_n wr_en 0 write_driver
XOL   sa sab se dout vdd 0 output_latch

* dout load: 20 fF, a kit buffer and its wire
CDOUT    dout  0  20f
XCWDOUT  dout  0  cparasitic c=5f
XBLOAD   dout_buf  dout  vdd 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Analysis and figures
* ------------------------------------------------------------------------------
.tran 10p 42n
.control
run
let input = v(dlb) - v(dl)
meas tran diff_read0 find input when v(se)=$&half rise=1
let input = v(dl) - v(dlb)
meas tran diff_read1 find input when v(se)=$&half rise=2
meas tran dout_read0 find v(dout) at=16.5n
meas tran dout_read1 find v(dout) at=36.5n
meas tran t_sense0 trig v(se) val=$&half rise=1 targ v(dout) val=$&half fall=1
meas tran t_sense1 trig v(se) val=$&half rise=2 targ v(dout) val=$&half rise=1
let bits_correct = (dout_read0 lt $&half) + (dout_read1 gt $&half)
print bits_correct

set wr_singlescale
set wr_vecnames
wrdata column_read.txt v(wl5) v(bl) v(blb) v(dl) v(dlb) v(se) v(sa) v(sab) v(dout)
.endc

.end
