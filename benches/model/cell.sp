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
* line on found the cell's other state at sf_cold.
XREAD  bl_read vdd_read wl_read vdd 0 bitcell
VBLR   bl_read  0 {vdd}
VBLBR  vdd_read 0 {vdd}
VWLR   wl_read  0 pwl(0 0 0.2n 0 0.3n {vdd})
.ic v(xread.q)=0 v(xread.qb)={vdd}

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
XCORE  bl  blb  0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0  pre_n  vdd  0  dl  dlb  0  0  sa  sab
+      0 vdd 0 vdd 0 column_core
XOTHER obl oblb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0  pre_n  0  vdd  dl  dlb  vdd 0 column
XOL    sa  sab  0  dout  vdd 0 output_latch
VPRE   pre_n 0 pwl(0 0 0.5n 0 0.6n {vdd})
VBL    bl    0 pwl(0 {vdd} 1n {vdd} 3n {vdd - 0.3})
VBLB   blb   0 {vdd}

* ------------------------------------------------------------------------------
* Precharge load of one slice
* ------------------------------------------------------------------------------
XCOREP pbl pblb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0  pre_p  vdd  0  pdl  pdlb  0  0  psa  psab
+      0 vdd 0 vdd 0 column_core
XOTHP  pobl poblb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0  pre_p  0  vdd  pdl  pdlb  vdd 0 column
VPREP  pre_p 0 pwl(0 0 1n 0 1.5n {vdd})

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
meas tran q_gate integ i(vwlg) from=0.5n to=3n
meas tran q_line integ i(vbl) from=1n to=3n
meas tran q_pre integ i(vprep) from=0.5n to=3n
let c_gate_ff = -q_gate / vsup * 1e15
let c_line_ff = q_line / 0.3 * 1e15
let c_pre_ff = -q_pre / vsup * 1e15
print c_gate_ff
print c_line_ff
print c_pre_ff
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
