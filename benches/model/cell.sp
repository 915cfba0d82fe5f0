model_cell  -  cell read current, word-line gate charge and line loads
* ==============================================================================
* cell.sp  -  cell read current, word-line gate charge and line loads
* ==============================================================================
* A short deck of the model bench. kemram/model.py puts the corner's header
* and netlist in place of the two @ lines and reads what is printed.

.include @HEADER@
.include @NETLIST@
.include @CELLS@/column_cells.sp
.include @CELLS@/column_wires.sp
.include @CELLS@/column.sp
.csparam vsup={vdd}

VDD vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Read current
* ------------------------------------------------------------------------------
* The cell holds 0 on bl, both bit lines are clamped at vdd and the word line
* opens at 0.2 ns, as at the start of a read. The state is set by .ic and the
* current is read in the transient, because an operating point with the word
* line on found the cell's other state at sf_cold. From 1 ns bl is ramped down
* to 0.4 vdd, and the current is read at each tenth of vdd that it has fallen.
XREAD  bl_read vdd_read wl_read vdd 0 bitcell
VBLR   bl_read  0 pwl(0 {vdd} 1n {vdd} 3n {0.4 * vdd})
VBLBR  vdd_read 0 {vdd}
VWLR   wl_read  0 pwl(0 0 0.2n 0 0.3n {vdd})
.ic v(xread.q)=0 v(xread.qb)={vdd}

* ------------------------------------------------------------------------------
* Read current against the word line
* ------------------------------------------------------------------------------
* The same read with the word line ramped from 0 to vdd over 2 ns, slow enough
* that the current follows the gate. It is read at each tenth of vdd from 0.2
* to 1.0, and the state is set by .ic for the reason given above.
XRAMP  bl_ramp vdd_ramp wl_ramp vdd 0 bitcell
VBLP   bl_ramp  0 {vdd}
VBLBP  vdd_ramp 0 {vdd}
VWLP   wl_ramp  0 pwl(0 0 0.5n 0 2.5n {vdd})
.ic v(xramp.q)=0 v(xramp.qb)={vdd}

* ------------------------------------------------------------------------------
* Word-line gate charge
* ------------------------------------------------------------------------------
XGATE  vdd vdd wl_gate vdd 0 bitcell
VWLG   wl_gate 0 pwl(0 0 1n 0 1.5n {vdd})
.ic v(xgate.q)=0 v(xgate.qb)={vdd}

* ------------------------------------------------------------------------------
* Data-line load of one slice
* ------------------------------------------------------------------------------
* The drawn column is selected and the other one is not, as in a read. After
* the precharge has let go, bl is ramped 0.3 V down and its charge is read.
* The charge that pre_n takes as it rises, over this slice and the next one,
* is the precharge load of a slice.
XCORE  bl  blb  0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0  pre_n  vdd  0  dl  dlb  0  0  sa  sab
+      0 vdd 0 vdd 0 column_core
XOTHER obl oblb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0  pre_n  0  vdd  dl  dlb  vdd 0 column
XOL    sa  sab  0  dout  vdd 0 output_latch
VPRE   pre_n 0 pwl(0 0 0.5n 0 0.6n {vdd})
VBL    bl    0 pwl(0 {vdd} 1n {vdd} 3n {vdd - 0.3})
VBLB   blb   0 {vdd}

* ------------------------------------------------------------------------------
* Column-mux lag and coupling across the pair
* ------------------------------------------------------------------------------
* The load deck above ramps bl and lets dl follow through the mux, and this one
* ramps dl and lets bl follow. Each lag behind a steady ramp is the mux
* resistance times the capacitance on the far side. Here blb and dlb float,
* and the share of the ramp that dlb follows is the coupling of the pair.
XCORED lbl lblb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0  pre_n  vdd  0  ldl  ldlb  0  0  lsa  lsab
+      0 vdd 0 vdd 0 column_core
XOTHD  lobl loblb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0  pre_n  0  vdd  ldl  ldlb  vdd 0 column
XOLD   lsa  lsab  0  ldout  vdd 0 output_latch
VDL    ldl   0 pwl(0 {vdd} 1n {vdd} 3n {vdd - 0.3})

* ------------------------------------------------------------------------------
* Restore drive of one slice
* ------------------------------------------------------------------------------
* The precharge is on and the drawn column selected; bl is swept from 0 to vdd.
* The current at 0 V and 50 mV below vdd set the restore after a write.
XCORER rbl rblb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0  0  vdd  0  rdl  rdlb  0  0  rsa  rsab
+      0 vdd 0 vdd 0 column_core
XOTHR  robl roblb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0  0  0  vdd  rdl  rdlb  vdd 0 column
VREST  rbl  0 0
VRESTB rblb 0 {vdd}

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
.control
tran 5p 3n
meas tran i_read find i(vblr) at=0.9n
let i_cell_ua = -i_read * 1e6
print i_cell_ua
foreach tenth 1 2 3 4 5 6
  let at_time = 1e-9 + $tenth * 1e-9 / 3
  unlet i_fall
  meas tran i_fall find i(vblr) at=$&at_time
  let i_bl{$tenth}0_ua = -i_fall * 1e6
  print i_bl{$tenth}0_ua
end
foreach tenth 2 3 4 5 6 7 8 9 10
  let at_time = 0.5e-9 + $tenth * 0.2e-9
  unlet i_ramp
  meas tran i_ramp find i(vblp) at=$&at_time
  let i_wl{$tenth}0_ua = -i_ramp * 1e6
  print i_wl{$tenth}0_ua
end
meas tran q_gate integ i(vwlg) from=0.5n to=3n
meas tran q_line integ i(vbl) from=1n to=3n
meas tran q_pre integ i(vpre) from=0.4n to=0.95n
let c_gate_ff = -q_gate / vsup * 1e15
let c_line_ff = q_line / 0.3 * 1e15
let c_pre_ff = -q_pre / vsup / 2 * 1e15
print c_gate_ff
print c_line_ff
print c_pre_ff
meas tran v_dl find v(dl) at=2.5n
meas tran v_bl find v(lbl) at=2.5n
let lag_data_ps = (v_dl - (vsup - 0.225)) / 0.15e-3
let lag_bit_ps = (v_bl - (vsup - 0.225)) / 0.15e-3
print lag_data_ps
print lag_bit_ps
meas tran v_before find v(ldlb) at=1n
meas tran v_after find v(ldlb) at=3n
let coupling = (v_before - v_after) / 0.3
print coupling
dc vrest 0 $&vsup 0.01
let near = vsup - 0.05
meas dc i_zero find i(vrest) at=0
meas dc i_near find i(vrest) at=$&near
let i_restore_ua = i_zero * 1e6
let r_restore_kohm = 0.05 / i_near * 1e-3
print i_restore_ua
print r_restore_kohm
.endc

.end
