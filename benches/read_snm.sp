read_snm  -  read butterfly of one bitcell
* ==============================================================================
* read_snm.sp  -  read butterfly of one bitcell
* ==============================================================================
* The cell loop is broken by forcing one storage node at a time from the top
* level (xcell.q, xcell.qb), each through a resistor that is switched between
* 1 ohm and 1e15 ohm with alter. Both curves come from the one instance, so
* they share its mismatch draw. The sweeps run 5% past both rails so that the
* stable points fall inside them.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../cells/bitcell.sp

.param vdd=1.2

* ------------------------------------------------------------------------------
* Cell in read: word line on, bit lines clamped at vdd
* ------------------------------------------------------------------------------
Vdd    vdd  0  {vdd}
Vwl    wl   0  {vdd}
Vbl    bl   0  {vdd}
Vblb   blb  0  {vdd}
Xcell  bl  blb  wl  vdd  0  bitcell

* ------------------------------------------------------------------------------
* Node forcing
* ------------------------------------------------------------------------------
Vq     fq   0  0
Rq     fq   xcell.q   1
Vqb    fqb  0  0
Rqb    fqb  xcell.qb  1e15

* ------------------------------------------------------------------------------
* Butterfly
* ------------------------------------------------------------------------------
.control
save v(xcell.q) v(xcell.qb) v(vdd)
set wr_singlescale
set wr_vecnames

let top  = @vdd[dc]
let low  = -0.05 * top
let high =  1.05 * top
let step =  top / 400

dc vq $&low $&high $&step
wrdata snm_curve1.txt v(xcell.q) v(xcell.qb) v(vdd)

alter rq 1e15
alter rqb 1
dc vqb $&low $&high $&step
wrdata snm_curve2.txt v(xcell.qb) v(xcell.q) v(vdd)
.endc

.end
