* ==============================================================================
* write_enable.sp  -  write-driver enable, we_en AND done
* ==============================================================================
* wr_en is made once for the eight write drivers, so done stays in the row
* periphery. It is a NOR of the complements so that wr_en falls one gate after
* the we_en buffer's first stage, as early as a we_en wired to the drivers
* would. A NAND and inverter on we_en fell about two gates later, and the
* drivers then fought the data-line precharge at the end of every write.

.subckt write_enable we_en_n done wr_en vdd vss

* ------------------------------------------------------------------------------
* done_n
* ------------------------------------------------------------------------------
XMDP   done_n   done     vdd    vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1  $ rise is not timed
XMDN   done_n   done     vss    vss  sg13_lv_nmos  w=0.6u   l=0.13u  ng=1  $ starts the write, drives the NOR's PMOS

* ------------------------------------------------------------------------------
* wr_en = NOR(we_en_n, done_n)
* ------------------------------------------------------------------------------
XMGP1  stack    we_en_n  vdd    vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=2  $ settled before done, so it sits at the rail
XMGP2  wr_en    done_n   stack  vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=2  $ 16 driver gates and 9 fF of wire, about 33 fF, in 0.4 ns at ss_cold
XMGN1  wr_en    we_en_n  vss    vss  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1  $ ends the write as pre_n falls
XMGN2  wr_en    done_n   vss    vss  sg13_lv_nmos  w=0.6u   l=0.13u  ng=1  $ fall of done is not timed

.ends write_enable
