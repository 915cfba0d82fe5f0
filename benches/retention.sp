retention  -  hold butterfly of one bitcell against supply
* ==============================================================================
* retention.sp  -  hold butterfly of one bitcell against supply
* ==============================================================================
* The word line is off and the bit lines sit on the cell supply, as in
* standby. The supply steps down from 1.00 V to 0.02 V in 10 mV steps, and at
* each step both half-cell curves are swept as in read_snm and appended to
* hold_curve1.txt and hold_curve2.txt, one block per supply.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../cells/bitcell.sp

.param vdd=1.2

* ------------------------------------------------------------------------------
* Cell in hold
* ------------------------------------------------------------------------------
Vdd    vdd  0  {vdd}
Vwl    wl   0  0
Xcell  vdd  vdd  wl  vdd  0  bitcell

* ------------------------------------------------------------------------------
* Node forcing
* ------------------------------------------------------------------------------
Vq     fq   0  0
Rq     fq   xcell.q   1
Vqb    fqb  0  0
Rqb    fqb  xcell.qb  1e15

* ------------------------------------------------------------------------------
* Supply steps
* ------------------------------------------------------------------------------
.control
save v(xcell.q) v(xcell.qb) v(vdd)
set wr_singlescale
set wr_vecnames

let supply_mv = 1000
while supply_mv >= 20
  let supply = supply_mv / 1000
  let low    = -0.05 * supply
  let high   =  1.05 * supply
  let grain  =  supply / 200
  alter vdd $&supply

  alter rq 1
  alter rqb 1e15
  dc vq $&low $&high $&grain
  wrdata hold_curve1.txt v(xcell.q) v(xcell.qb) v(vdd)

  alter rq 1e15
  alter rqb 1
  dc vqb $&low $&high $&grain
  wrdata hold_curve2.txt v(xcell.qb) v(xcell.q) v(vdd)

  set appendwrite
  destroy all
  let supply_mv = supply_mv - 10
end
.endc

.end
