model_noise  -  input noise of the sense amplifier at the sense instant
* ==============================================================================
* noise.sp  -  input noise of the sense amplifier at the sense instant
* ==============================================================================
* A short deck of the model bench. ngspice has no periodic noise analysis, so
* the noise of the clocked amplifier is an estimate. At the sense instant the
* latch nodes still sit at the data-line level that the decoupling devices
* left on them, the tail has turned on, and the latch decides on the
* difference of its two branch currents. The latch nodes are held at that
* level, and .noise gives the branch-current difference referred to a source
* on dl, integrated up to the noise bandwidth of the regeneration.

.include @HEADER@
.include @NETLIST@
.param common=@COMMON@

VDD  vdd 0 {vdd}
VSE  se  0 {vdd}
VDLB dlb 0 {vdd - common}

VDL   dl  0 dc {vdd - common} ac 1
XHELD dl dlb se se sa sab vdd 0 sense_amp
VSA   sa  0 {vdd - common}
VSAB  sab 0 {vdd - common}
HSA   diff mid vsa 1
HSAB  mid  0   vsab -1

.control
noise v(diff) vdl dec 20 1e6 @BAND@
setplot noise2
let noise_uv = inoise_total * 1e6
print noise_uv
.endc

.end
