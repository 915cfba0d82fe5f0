* ==============================================================================
* ctrl_buffer.sp  -  two-inverter buffer for one controller signal
* ==============================================================================
* The fanout parameter scales the second stage to its load: 12 for pre_n
* (150 fF), 2 for the row rails and the 15 fF strobes. The first stage is
* set by first: 2 where out_n is a row rail or feeds the pre_n stage, 1 for
* the other strobes, whose out_n drives nothing else.

.subckt ctrl_buffer in out out_n vdd vss fanout=2 first=2

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------
XMP1  out_n  in     vdd  vdd  sg13_lv_pmos  w={1u*first}      l=0.13u  ng={first}        $ light load on the controller cell
XMN1  out_n  in     vss  vss  sg13_lv_nmos  w={0.5u*first}    l=0.13u  ng=1        $ half the PMOS

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------
* Off in standby while out is low, so the PMOS is drawn longer than
* minimum. At 0.15 um it leaks a third less at ff_hot for the same drive.
XMP2  out    out_n  vdd  vdd  sg13_lv_pmos  w={0.92u*fanout}  l=0.15u  ng={fanout}  $ about 12 fF of load per finger
XMN2  out    out_n  vss  vss  sg13_lv_nmos  w={0.4u*fanout}   l=0.13u  ng={fanout}  $ same edge rate as the PMOS

.ends ctrl_buffer
