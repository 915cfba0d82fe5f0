* ==============================================================================
* write_enable.sp  -  write-driver enable, we_en AND done
* ==============================================================================
* wr_en is made once for the eight write drivers, so done stays in the row
* periphery. In a read we_en holds the NAND off and only its stack node moves
* with done.

.subckt write_enable we_en done wr_en vdd vss

* ------------------------------------------------------------------------------
* NAND2
* ------------------------------------------------------------------------------
XMGP1  wr_en_n  we_en   vdd    vdd  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1  $ rise ends the write at the falling edge, not timed
XMGP2  wr_en_n  done    vdd    vdd  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1  $ same
XMGN1  wr_en_n  done    stack  vss  sg13_lv_nmos  w=1.2u   l=0.13u  ng=1  $ done arrives last in a write, so it sits next to the output
XMGN2  stack    we_en   vss    vss  sg13_lv_nmos  w=1.2u   l=0.13u  ng=1  $ stack of two

* ------------------------------------------------------------------------------
* Output inverter
* ------------------------------------------------------------------------------
XMOP   wr_en    wr_en_n vdd    vdd  sg13_lv_pmos  w=3.6u   l=0.15u  ng=3  $ 16 driver gates and 9 fF of wire, about 33 fF; long L for standby leakage
XMON   wr_en    wr_en_n vss    vss  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1  $ drivers off soon after we_en falls, before the data-line precharge pulls up

.ends write_enable
