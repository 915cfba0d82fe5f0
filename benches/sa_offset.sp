sa_offset  -  sense amplifier input offset by bisection
* ==============================================================================
* sa_offset.sp  -  sense amplifier input offset by bisection
* ==============================================================================
* Two bench current sinks pull icell from both bit lines, with the split on
* top, for 0.5 ns before se, so both data lines fall. A cell read pulls one
* line and leaves the other near vdd, which is expected to give a larger offset
* sigma than this bench finds. The split between the sinks is bisected until
* the decision flips, and the offset is the data-line differential at se at
* that point (positive when dl must be the lower line by that much). The
* mismatch draw must stay the same through every reset, so the first run is
* repeated at the end and the difference of an analog node is printed.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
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
.param split=0
.param icell=20u
.csparam half={vdd/2}
.options method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supply, strobes and stimulus
* ------------------------------------------------------------------------------
VDD      vdd  0  {vdd}

Vpre_n   pre_n_in 0 pwl(0 0 1n 0 1.1n {vdd})
Vse      se_in    0 pwl(0 0 1.6n 0 1.65n {vdd})
XBPRE    pre_n  pre_n_in  vdd 0 sg13g2_buf_4
XBSE     se     se_in     vdd 0 sg13g2_buf_2

Ibl      bl   0  pwl(0 0 1.1n 0 1.15n {icell+split/2} 1.6n {icell+split/2} 1.65n 0)
Iblb     blb  0  pwl(0 0 1.1n 0 1.15n {icell-split/2} 1.6n {icell-split/2} 1.65n 0)

* ------------------------------------------------------------------------------
* Column, data lines and sense amplifier with their loads
* ------------------------------------------------------------------------------
XCOL  bl blb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n vdd 0 dl dlb vdd 0 column
XOTH  obl oblb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n 0 vdd dl dlb vdd 0 column
XDPRE dl dlb pre_n vdd precharge
XSA   dl dlb se se sa sab vdd 0 sense_amp
XWD   dl dlb 0 0 0 0 write_driver
XOL   sa sab se dout vdd 0 output_latch
CDOUT dout 0 20f

* ------------------------------------------------------------------------------
* Bisection
* ------------------------------------------------------------------------------
* Each tran opens a new plot, so values that must outlive it are kept in the
* constants plot (defined before the first tran) or in shell variables.
.save v(dl) v(dlb) v(se) v(sa) v(sab)
.control
let low  = -20e-6
let high = 20e-6
let step = 0
repeat 12
  let middle = (low + high) / 2
  alterparam split = $&middle
  reset
  tran 5p 2.6n
  let vin = 99
  let input = v(dlb) - v(dl)
  let output = v(sa) - v(sab)
  meas tran vin find input when v(se)=$&half rise=1
  meas tran early find output at=1.7n
  let vout = v(sa)[length(v(sa)) - 1] - v(sab)[length(v(sab)) - 1]
  if vin > 1
    echo "sa_offset: the data-line differential was not measured"
    quit 1
  end
  if step = 0
    set first = $&early
  end
  if vout > 0
    let low = middle
  else
    let high = middle
  end
  set lastvin = $&vin
  let step = step + 1
end

* same draw check: the first point again
alterparam split = 0
reset
tran 5p 2.6n
let output = v(sa) - v(sab)
meas tran again find output at=1.7n
let offset_mv = $lastvin * 1000
let redraw_uv = abs(again - $first) * 1e6
print offset_mv
print redraw_uv
.endc

.end
