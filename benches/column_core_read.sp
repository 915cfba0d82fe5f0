column_core_read  -  the drawn column core written and read on its own
* ==============================================================================
* column_core_read.sp  -  the drawn column core written and read on its own
* ==============================================================================
* Row 5 gets 0, is read, gets 1 and is read again, as in column_read, but the
* column core is the only block of the project here. Kit cells drive the
* strobes with real edges, the core's own mux is selected, and bench
* capacitors stand in for the other column's mux on the data lines and for the
* output latch on sa and sab. A bit counts when sa and sab are apart by more
* than half the rail, the right way round, 1 ns after se rises.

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
XBSEL    sel      vdd       vdd 0 sg13g2_buf_2
XBSELN   sel_n    vdd       vdd 0 sg13g2_inv_2

* ------------------------------------------------------------------------------
* Core and its neighbours
* ------------------------------------------------------------------------------
XCORE bl blb 0 0 0 0 0 wl5 0 0 0 0 0 0 0 0 0 0 pre_n sel sel_n dl dlb se iso sa sab wdata wdata_n wr_en vdd 0 column_core

* other column's mux junctions and the data-line wire to it
CDLOTHER   dl   0  2.5f
CDLBOTHER  dlb  0  2.5f

* output latch detector gates and the wire to them
CSA        sa   0  3f
CSAB       sab  0  3f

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
let latch = v(sab) - v(sa)
meas tran latch_read0 find latch at=14.5n
meas tran latch_read1 find latch at=34.5n
let dl_split_mv = 1000 * diff_read0
if diff_read1 lt diff_read0
  let dl_split_mv = 1000 * diff_read1
end
let bits_correct = (latch_read0 gt $&half) + (latch_read1 lt -$&half)
print dl_split_mv
print bits_correct
.endc

.end
