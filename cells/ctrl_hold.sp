* ==============================================================================
* ctrl_hold.sp  -  transparent latch for column select and write data
* ==============================================================================

.subckt ctrl_hold d hold q q_n vdd vss drive=3

* ------------------------------------------------------------------------------
* Clock phase
* ------------------------------------------------------------------------------
XMKP   hold_n  hold    vdd    vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1  $ two clocked gates
XMKN   hold_n  hold    vss    vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  $ minimum

* ------------------------------------------------------------------------------
* Input gate, on while hold is low
* ------------------------------------------------------------------------------
XMIP1  in_p    d       vdd    vdd  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1  $ stack of two drives the q stage
XMIP2  mem_n   hold    in_p   vdd  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1  $ same
XMIN2  mem_n   hold_n  in_n   vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  $ half the PMOS
XMIN1  in_n    d       vss    vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  $ same

* ------------------------------------------------------------------------------
* Storage loop
* ------------------------------------------------------------------------------
XMSP   mem     mem_n   vdd    vdd  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1  $ drives the q_n stage
XMSN   mem     mem_n   vss    vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  $ half the PMOS

XMFP1  fb_p    mem     vdd    vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1  $ keeps only, never fights the input gate
XMFP2  mem_n   hold_n  fb_p   vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1  $ same
XMFN2  mem_n   hold    fb_n   vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  $ same
XMFN1  fb_n    mem     vss    vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  $ same

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------
* One of the two PMOS is always off, so both are drawn at 0.18 um to cut
* standby leakage. The column select has the whole restore half to settle.
XMQP   q       mem_n   vdd    vdd  sg13_lv_pmos  w={0.5u*drive}  l=0.18u  ng=1  $ drive 3 for col (30 fF of mux gates in 0.5 ns at ss_cold), 1 for wdata
XMQN   q       mem_n   vss    vss  sg13_lv_nmos  w={0.2u*drive}  l=0.13u  ng=1  $ same edge rate as the PMOS
XMQBP  q_n     mem     vdd    vdd  sg13_lv_pmos  w={0.5u*drive}  l=0.18u  ng=1  $ same as q
XMQBN  q_n     mem     vss    vss  sg13_lv_nmos  w={0.2u*drive}  l=0.13u  ng=1  $ same as q

.ends ctrl_hold
