model_path  -  controller-to-array stage delays and sense regeneration
* ==============================================================================
* path.sp  -  controller-to-array stage delays and sense regeneration
* ==============================================================================
* A short deck of the model bench. The strobes arrive as the controller's
* bridges give them (50 ps edges) at the buffers of the macro, which drive the
* row decoder, the word-line enable, sixteen word-line drivers and the sense
* chain with their loads, and pre_n falls at 5 ns. Row 15 is selected. Each
* word line carries the lumped load of its sixteen columns, so the wire term
* of the word line is left to the model's Elmore sum. The times at which wl15
* crosses each tenth of vdd give the model the word line's own waveform. The sense amplifiers
* start from set splits, small and large for each polarity, so the delay from
* se to dout gives the regeneration time constant.

.include @HEADER@
.include @NETLIST@
.include @CELLS@/column_cells.sp
.include @CELLS@/column_wires.sp
.include @CELLS@/column.sp
.include @PDK_ROOT@/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param cwl=@C_WORDLINE@f cpre=@C_PRECHARGE@f
.param small=@SPLIT_SMALL@ large=@SPLIT_LARGE@ middle={2 * small}
.csparam vmid={vdd/2}

VDD  vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Controller outputs
* ------------------------------------------------------------------------------
VPRE  pre_n_c     0 pwl(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0)
VWLEN wl_en_c     0 pwl(0 0 1n 0 1.05n {vdd})
VSEL  se_launch_c 0 pwl(0 0 1n 0 1.05n {vdd})
VROW  row_c       0 {vdd}

* ------------------------------------------------------------------------------
* Buffers, decoder, word-line enable and sense chain
* ------------------------------------------------------------------------------
XBPRE   pre_n_c      pre_n      pre_n_x      vdd 0 ctrl_buffer fanout=12
XBWLEN  wl_en_c      wl_en      wl_en_x      vdd 0 ctrl_buffer fanout=2 first=1
XBSEL   se_launch_c  se_launch  se_launch_x  vdd 0 ctrl_buffer fanout=2 first=1
XBROW0  row_c  ra0  ra0_n  vdd 0 ctrl_buffer fanout=2
XBROW1  row_c  ra1  ra1_n  vdd 0 ctrl_buffer fanout=2
XBROW2  row_c  ra2  ra2_n  vdd 0 ctrl_buffer fanout=2
XBROW3  row_c  ra3  ra3_n  vdd 0 ctrl_buffer fanout=2
XDEC    ra3 ra3_n ra2 ra2_n ra1 ra1_n ra0 ra0_n pre_n wle dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7 dec8 dec9 dec10 dec11 dec12 dec13 dec14 dec15 done vdd 0 row_decoder
XWLE    wl_en done se_early_n wle hold vdd 0 wordline_enable
XSED    se_launch vdd se iso se_early_n vdd 0 sense_delay
XWREN   vdd done wr_en vdd 0 write_enable

* Rows 0 to 7 form the bank that is not addressed. In the macro they stay low
* from one evaluation to the next, so they start low here as well. Left to the
* operating point they start high and discharge with the addressed bank, which
* made done 30 ps late at tt.
.ic v(dec0)=0 v(dec1)=0 v(dec2)=0 v(dec3)=0 v(dec4)=0 v(dec5)=0 v(dec6)=0 v(dec7)=0

* array loads on pre_n, hold and done
CPRE    pre_n 0 {cpre}
XHCOL   0 hold col col_n vdd 0 ctrl_hold
XHD0    0 hold wd0 wd0_n vdd 0 ctrl_hold drive=1
XHD1    0 hold wd1 wd1_n vdd 0 ctrl_hold drive=1
XHD2    0 hold wd2 wd2_n vdd 0 ctrl_hold drive=1
XHD3    0 hold wd3 wd3_n vdd 0 ctrl_hold drive=1
XHD4    0 hold wd4 wd4_n vdd 0 ctrl_hold drive=1
XHD5    0 hold wd5 wd5_n vdd 0 ctrl_hold drive=1
XHD6    0 hold wd6 wd6_n vdd 0 ctrl_hold drive=1
XHD7    0 hold wd7 wd7_n vdd 0 ctrl_hold drive=1
XCWpre_n  pre_n  0 cparasitic c=9f
XCWse     se     0 cparasitic c=9f
XCWiso    iso    0 cparasitic c=9f
XCWdone   done   0 cparasitic c=3f
XCWearly  se_early_n 0 cparasitic c=3f
XCWhold   hold   0 cparasitic c=9f
XCWwle    wle    0 cparasitic c=9f

* ------------------------------------------------------------------------------
* Word lines
* ------------------------------------------------------------------------------
XWLD0   dec0   wle wl0   vdd 0 wordline_driver
XWLD1   dec1   wle wl1   vdd 0 wordline_driver
XWLD2   dec2   wle wl2   vdd 0 wordline_driver
XWLD3   dec3   wle wl3   vdd 0 wordline_driver
XWLD4   dec4   wle wl4   vdd 0 wordline_driver
XWLD5   dec5   wle wl5   vdd 0 wordline_driver
XWLD6   dec6   wle wl6   vdd 0 wordline_driver
XWLD7   dec7   wle wl7   vdd 0 wordline_driver
XWLD8   dec8   wle wl8   vdd 0 wordline_driver
XWLD9   dec9   wle wl9   vdd 0 wordline_driver
XWLD10  dec10  wle wl10  vdd 0 wordline_driver
XWLD11  dec11  wle wl11  vdd 0 wordline_driver
XWLD12  dec12  wle wl12  vdd 0 wordline_driver
XWLD13  dec13  wle wl13  vdd 0 wordline_driver
XWLD14  dec14  wle wl14  vdd 0 wordline_driver
XWLD15  dec15  wle wl15  vdd 0 wordline_driver
CWL0    wl0   0 {cwl}
CWL1    wl1   0 {cwl}
CWL2    wl2   0 {cwl}
CWL3    wl3   0 {cwl}
CWL4    wl4   0 {cwl}
CWL5    wl5   0 {cwl}
CWL6    wl6   0 {cwl}
CWL7    wl7   0 {cwl}
CWL8    wl8   0 {cwl}
CWL9    wl9   0 {cwl}
CWL10   wl10  0 {cwl}
CWL11   wl11  0 {cwl}
CWL12   wl12  0 {cwl}
CWL13   wl13  0 {cwl}
CWL14   wl14  0 {cwl}
CWL15   wl15  0 {cwl}

* ------------------------------------------------------------------------------
* Sense amplifiers and output latches
* ------------------------------------------------------------------------------
* Each slice has the drawn core, as extracted, with its column selected and
* its word lines off, beside the other column. The latches start from set
* splits on the data and bit lines.
* dl low reads 0 (dout falls from 1), dlb low reads 1.
XCORE0  bl0 blb0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd 0 dl0 dlb0 se iso sa0 sab0 0 vdd 0 vdd 0 column_core
XOTHER0 obl0 oblb0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 vdd dl0 dlb0 vdd 0 column
XOL0    sa0 sab0 se dout0 vdd 0 output_latch
CDOUT0  dout0 0 20f
XCWD0   dout0 0 cparasitic c=5f
XBOUT0  dout0_load dout0 vdd 0 sg13g2_buf_2
XCORE1  bl1 blb1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd 0 dl1 dlb1 se iso sa1 sab1 0 vdd 0 vdd 0 column_core
XOTHER1 obl1 oblb1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 vdd dl1 dlb1 vdd 0 column
XOL1    sa1 sab1 se dout1 vdd 0 output_latch
CDOUT1  dout1 0 20f
XCWD1   dout1 0 cparasitic c=5f
XBOUT1  dout1_load dout1 vdd 0 sg13g2_buf_2
XCORE2  bl2 blb2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd 0 dl2 dlb2 se iso sa2 sab2 0 vdd 0 vdd 0 column_core
XOTHER2 obl2 oblb2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 vdd dl2 dlb2 vdd 0 column
XOL2    sa2 sab2 se dout2 vdd 0 output_latch
CDOUT2  dout2 0 20f
XCWD2   dout2 0 cparasitic c=5f
XBOUT2  dout2_load dout2 vdd 0 sg13g2_buf_2
XCORE3  bl3 blb3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd 0 dl3 dlb3 se iso sa3 sab3 0 vdd 0 vdd 0 column_core
XOTHER3 obl3 oblb3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 vdd dl3 dlb3 vdd 0 column
XOL3    sa3 sab3 se dout3 vdd 0 output_latch
CDOUT3  dout3 0 20f
XCWD3   dout3 0 cparasitic c=5f
XBOUT3  dout3_load dout3 vdd 0 sg13g2_buf_2
XCORE4  bl4 blb4 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd 0 dl4 dlb4 se iso sa4 sab4 0 vdd 0 vdd 0 column_core
XOTHER4 obl4 oblb4 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 vdd dl4 dlb4 vdd 0 column
XOL4    sa4 sab4 se dout4 vdd 0 output_latch
CDOUT4  dout4 0 20f
XCWD4   dout4 0 cparasitic c=5f
XBOUT4  dout4_load dout4 vdd 0 sg13g2_buf_2
XCORE5  bl5 blb5 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd 0 dl5 dlb5 se iso sa5 sab5 0 vdd 0 vdd 0 column_core
XOTHER5 obl5 oblb5 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 vdd dl5 dlb5 vdd 0 column
XOL5    sa5 sab5 se dout5 vdd 0 output_latch
CDOUT5  dout5 0 20f
XCWD5   dout5 0 cparasitic c=5f
XBOUT5  dout5_load dout5 vdd 0 sg13g2_buf_2
XCORE6  bl6 blb6 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd 0 dl6 dlb6 se iso sa6 sab6 0 vdd 0 vdd 0 column_core
XOTHER6 obl6 oblb6 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 vdd dl6 dlb6 vdd 0 column
XOL6    sa6 sab6 se dout6 vdd 0 output_latch
CDOUT6  dout6 0 20f
XCWD6   dout6 0 cparasitic c=5f
XBOUT6  dout6_load dout6 vdd 0 sg13g2_buf_2
XCORE7  bl7 blb7 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd 0 dl7 dlb7 se iso sa7 sab7 0 vdd 0 vdd 0 column_core
XOTHER7 obl7 oblb7 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 vdd dl7 dlb7 vdd 0 column
XOL7    sa7 sab7 se dout7 vdd 0 output_latch
CDOUT7  dout7 0 20f
XCWD7   dout7 0 cparasitic c=5f
XBOUT7  dout7_load dout7 vdd 0 sg13g2_buf_2

.ic v(dl0)={vdd - small} v(dlb0)={vdd} v(xol0.q)={vdd} v(xol0.qb)=0
.ic v(bl0)={vdd - small} v(blb0)={vdd} v(obl0)={vdd} v(oblb0)={vdd}
.ic v(dl1)={vdd - large} v(dlb1)={vdd} v(xol1.q)={vdd} v(xol1.qb)=0
.ic v(bl1)={vdd - large} v(blb1)={vdd} v(obl1)={vdd} v(oblb1)={vdd}
.ic v(dl2)={vdd} v(dlb2)={vdd - small} v(xol2.q)=0 v(xol2.qb)={vdd}
.ic v(bl2)={vdd} v(blb2)={vdd - small} v(obl2)={vdd} v(oblb2)={vdd}
.ic v(dl3)={vdd} v(dlb3)={vdd - large} v(xol3.q)=0 v(xol3.qb)={vdd}
.ic v(bl3)={vdd} v(blb3)={vdd - large} v(obl3)={vdd} v(oblb3)={vdd}
.ic v(dl4)={vdd - middle} v(dlb4)={vdd} v(xol4.q)={vdd} v(xol4.qb)=0
.ic v(bl4)={vdd - middle} v(blb4)={vdd} v(obl4)={vdd} v(oblb4)={vdd}
.ic v(dl5)={vdd - middle} v(dlb5)={vdd} v(xol5.q)={vdd} v(xol5.qb)=0
.ic v(bl5)={vdd - middle} v(blb5)={vdd} v(obl5)={vdd} v(oblb5)={vdd}
.ic v(dl6)={vdd - middle} v(dlb6)={vdd} v(xol6.q)={vdd} v(xol6.qb)=0
.ic v(bl6)={vdd - middle} v(blb6)={vdd} v(obl6)={vdd} v(oblb6)={vdd}
.ic v(dl7)={vdd - middle} v(dlb7)={vdd} v(xol7.q)={vdd} v(xol7.qb)=0
.ic v(bl7)={vdd - middle} v(blb7)={vdd} v(obl7)={vdd} v(oblb7)={vdd}

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* The options of the whole-macro benches, whose access the model is held to.
* Gear with their steps reads the sense chain about 5% slower than
* trapezoidal steps of 5 ps. The largest step is 0.2 ns, because 0.5 ns
* stopped a run at ss_cold with a time step too small near the pre_n fall.
.options method=gear reltol=1e-3 klu pivrel=1

.control
tran 0.05n 6n 0 0.2n
meas tran t_buffer_se trig v(se_launch_c) val=$&vmid rise=1 targ v(se_launch) val=$&vmid rise=1
meas tran t_chain trig v(se_launch) val=$&vmid rise=1 targ v(se) val=$&vmid rise=1
meas tran t_enable trig v(wl_en_c) val=$&vmid rise=1 targ v(wle) val=$&vmid rise=1
meas tran t_wordline_lumped trig v(wle) val=$&vmid rise=1 targ v(wl15) val=$&vmid rise=1
meas tran t_fall_small trig v(se) val=$&vmid rise=1 targ v(dout0) val=$&vmid fall=1
meas tran t_fall_large trig v(se) val=$&vmid rise=1 targ v(dout1) val=$&vmid fall=1
meas tran t_rise_small trig v(se) val=$&vmid rise=1 targ v(dout2) val=$&vmid rise=1
meas tran t_rise_large trig v(se) val=$&vmid rise=1 targ v(dout3) val=$&vmid rise=1
meas tran t_output trig v(sa1) val=$&vmid fall=1 targ v(dout1) val=$&vmid fall=1
meas tran t_buffer_pre trig v(pre_n_c) val=$&vmid fall=1 targ v(pre_n) val=$&vmid fall=1
let t_buffer_se_ns = t_buffer_se * 1e9
print t_buffer_se_ns
let t_chain_ns = t_chain * 1e9
print t_chain_ns
let t_enable_ns = t_enable * 1e9
print t_enable_ns
let t_wordline_lumped_ns = t_wordline_lumped * 1e9
print t_wordline_lumped_ns
foreach tenth 1 2 3 4 5 6 7 8 9
  let level = $tenth * vmid / 5
  unlet t_rise
  meas tran t_rise trig v(wl_en_c) val=$&vmid rise=1 targ v(wl15) val=$&level rise=1
  let t_wl{$tenth}0_ns = t_rise * 1e9
  print t_wl{$tenth}0_ns
end
let t_fall_small_ns = t_fall_small * 1e9
print t_fall_small_ns
let t_fall_large_ns = t_fall_large * 1e9
print t_fall_large_ns
let t_rise_small_ns = t_rise_small * 1e9
print t_rise_small_ns
let t_rise_large_ns = t_rise_large * 1e9
print t_rise_large_ns
let t_output_ns = t_output * 1e9
print t_output_ns
let t_buffer_pre_ns = t_buffer_pre * 1e9
print t_buffer_pre_ns
.endc

.end
