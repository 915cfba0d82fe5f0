model_driver  -  word-line driver resistance and intrinsic delay
* ==============================================================================
* driver.sp  -  word-line driver resistance and intrinsic delay
* ==============================================================================
* A short deck of the model bench. Two selected drivers switch a lumped load of
* one and two word lines. The slope of delay against load gives the driver's
* resistance, and the intercept its intrinsic delay, for the Elmore sum.

.include @HEADER@
.include @NETLIST@
.param cload=@C_WORDLINE@f
.csparam vmid={vdd/2}
.csparam cstep={cload}

VDD  vdd 0 {vdd}
VWLE wle 0 pwl(0 0 1n 0 1.06n {vdd})

XONE  vdd wle wl_one vdd 0 wordline_driver
XTWO  vdd wle wl_two vdd 0 wordline_driver
CONE  wl_one 0 {cload}
CTWO  wl_two 0 {2 * cload}

* The options and steps of the whole-macro benches, whose access the model is
* held to. Gear with their 0.5 ns largest step reads the sense chain about 5%
* slower than trapezoidal steps of 5 ps.
.options method=gear reltol=1e-3 klu pivrel=1

.control
tran 0.05n 3n 0 0.5n
meas tran t_one trig v(wle) val=$&vmid rise=1 targ v(wl_one) val=$&vmid rise=1
meas tran t_two trig v(wle) val=$&vmid rise=1 targ v(wl_two) val=$&vmid rise=1
let r_driver_kohm = (t_two - t_one) / (0.693147 * cstep) * 1e-3
let t_intrinsic_ns = (2 * t_one - t_two) * 1e9
print r_driver_kohm
print t_intrinsic_ns
.endc

.end
