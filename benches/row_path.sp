kemram row path: decoder, word-line enable and drivers, sense delay
* ==============================================================================
* row_path.sp  -  row path and sense-enable timing over four cycles
* ==============================================================================

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ

.include ../cells/ctrl_buffer.sp
.include ../cells/row_decoder.sp
.include ../cells/wordline_enable.sp
.include ../cells/wordline_driver.sp
.include ../cells/sense_delay.sp
.include ../cells/ctrl_hold.sp

.param vdd=1.2

* ------------------------------------------------------------------------------
* Word-line load of 16 cells
* ------------------------------------------------------------------------------
* Half of the access gates see their cell node at 0, the other half at vdd,
* so the gate charge is that of a stored word and not of an off device. The
* line runs in metal, whose 30 ohm over 16 cells adds under 1 ps, so it is
* one node and its far end is that node.
.subckt wordline_load wl bl vss
XA0   vss  wl  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XA1   bl   wl  bl   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XA2   vss  wl  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XA3   bl   wl  bl   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XA4   vss  wl  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XA5   bl   wl  bl   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XA6   vss  wl  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XA7   bl   wl  bl   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XA8   vss  wl  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XA9   bl   wl  bl   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XA10  vss  wl  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XA11  bl   wl  bl   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XA12  vss  wl  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XA13  bl   wl  bl   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XA14  vss  wl  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XA15  bl   wl  bl   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XA16  vss  wl  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XA17  bl   wl  bl   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XA18  vss  wl  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XA19  bl   wl  bl   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XA20  vss  wl  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XA21  bl   wl  bl   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XA22  vss  wl  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XA23  bl   wl  bl   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XA24  vss  wl  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XA25  bl   wl  bl   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XA26  vss  wl  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XA27  bl   wl  bl   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XA28  vss  wl  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XA29  bl   wl  bl   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XA30  vss  wl  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XA31  bl   wl  bl   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XCW   wl   vss  cparasitic  c=8f
.ends wordline_load

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The rail ramps up from 0, so the operating point is the trivial one. The
* dynamic rows, keepers and latches have no unique DC solution at ss_cold.
* Each group of blocks has its own source, so its energy can be read.
VBUF  vdd_buf  0  pwl(0 0  0.2n {vdd})
VDEC  vdd_dec  0  pwl(0 0  0.2n {vdd})
VWEN  vdd_wen  0  pwl(0 0  0.2n {vdd})
VDRV  vdd_drv  0  pwl(0 0  0.2n {vdd})
VSEN  vdd_sen  0  pwl(0 0  0.2n {vdd})
VHLD  vdd_hld  0  pwl(0 0  0.2n {vdd})
VBL   bl       0  pwl(0 0  0.2n {vdd})

* ------------------------------------------------------------------------------
* Controller outputs
* ------------------------------------------------------------------------------
* Cycles start at 2, 12, 22 and 32 ns with rows 0, 15, 5 and 10. Cycles 0
* and 2 are reads (se_launch fires), 1 and 3 are writes. The row, column and
* data inputs change at the falling edge together with the strobes, the
* earliest that the controller latches allow.
VPRE  pre_n_c      0  pwl(0 0  2n 0  2.1n {vdd}  7n {vdd}  7.1n 0  12n 0  12.1n {vdd}  17n {vdd}
+                             17.1n 0  22n 0  22.1n {vdd}  27n {vdd}  27.1n 0  32n 0  32.1n {vdd}
+                             37n {vdd}  37.1n 0)
VWLE  wl_en_c      0  pwl(0 0  2n 0  2.1n {vdd}  7n {vdd}  7.1n 0  12n 0  12.1n {vdd}  17n {vdd}
+                             17.1n 0  22n 0  22.1n {vdd}  27n {vdd}  27.1n 0  32n 0  32.1n {vdd}
+                             37n {vdd}  37.1n 0)
VSEL  se_launch_c  0  pwl(0 0  2n 0  2.1n {vdd}  7n {vdd}  7.1n 0  22n 0  22.1n {vdd}  27n {vdd}
+                             27.1n 0)
VR3   row3_c       0  pwl(0 0  7n 0  7.1n {vdd}  17n {vdd}  17.1n 0  27n 0  27.1n {vdd})
VR2   row2_c       0  pwl(0 0  7n 0  7.1n {vdd}  27n {vdd}  27.1n 0)
VR1   row1_c       0  pwl(0 0  7n 0  7.1n {vdd}  17n {vdd}  17.1n 0  27n 0  27.1n {vdd})
VR0   row0_c       0  pwl(0 0  7n 0  7.1n {vdd}  27n {vdd}  27.1n 0)
VCOL  col_c        0  pwl(0 0  7n 0  7.1n {vdd}  17n {vdd}  17.1n 0  27n 0  27.1n {vdd}  37n {vdd}  37.1n 0)
VWD   wdata_c      0  pwl(0 0  0.2n {vdd}  7n {vdd}  7.1n 0  17n 0  17.1n {vdd}  27n {vdd}  27.1n 0  37n 0  37.1n {vdd})

* ------------------------------------------------------------------------------
* Control buffers and their loads
* ------------------------------------------------------------------------------
XBPRE  pre_n_c      pre_n      pre_n_b      vdd_buf  0  ctrl_buffer  fanout=12
XBWLE  wl_en_c      wl_en      wl_en_b      vdd_buf  0  ctrl_buffer  fanout=2
XBSEL  se_launch_c  se_launch  se_launch_b  vdd_buf  0  ctrl_buffer  fanout=2
XBR3   row3_c       ra3        ra3_n        vdd_buf  0  ctrl_buffer  fanout=2
XBR2   row2_c       ra2        ra2_n        vdd_buf  0  ctrl_buffer  fanout=2
XBR1   row1_c       ra1        ra1_n        vdd_buf  0  ctrl_buffer  fanout=2
XBR0   row0_c       ra0        ra0_n        vdd_buf  0  ctrl_buffer  fanout=2

XCPRE  pre_n      0  cparasitic  c=140f   $ bit-line and data-line precharge gates
XCWLE  wl_en      0  cparasitic  c=13f    $ wire to the word-line enable
XCSEL  se_launch  0  cparasitic  c=13f    $ wire to the sense delay
XCR3   ra3        0  cparasitic  c=7f     $ rail wire, the decoder adds its 8 gates
XCR3N  ra3_n      0  cparasitic  c=7f
XCR2   ra2        0  cparasitic  c=7f
XCR2N  ra2_n      0  cparasitic  c=7f
XCR1   ra1        0  cparasitic  c=7f
XCR1N  ra1_n      0  cparasitic  c=7f
XCR0   ra0        0  cparasitic  c=7f
XCR0N  ra0_n      0  cparasitic  c=7f

* ------------------------------------------------------------------------------
* Decoder and word-line enable
* ------------------------------------------------------------------------------
XDEC  ra3 ra3_n ra2 ra2_n ra1 ra1_n ra0 ra0_n pre_n wle
+     dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7 dec8 dec9 dec10 dec11 dec12 dec13
+     dec14 dec15 done vdd_dec 0  row_decoder
XWEN  wl_en done se_early_n wle hold vdd_wen 0  wordline_enable

XCDONE  done  0  cparasitic  c=5f    $ write_enable gates and wire
XCWLEW  wle   0  cparasitic  c=8f    $ wire along 16 drivers
XCHOLD  hold  0  cparasitic  c=8f    $ wire along 8 slices

* ------------------------------------------------------------------------------
* Word-line drivers and word lines
* ------------------------------------------------------------------------------
XD0   dec0   wle  wl0   vdd_drv  0  wordline_driver
XD1   dec1   wle  wl1   vdd_drv  0  wordline_driver
XD2   dec2   wle  wl2   vdd_drv  0  wordline_driver
XD3   dec3   wle  wl3   vdd_drv  0  wordline_driver
XD4   dec4   wle  wl4   vdd_drv  0  wordline_driver
XD5   dec5   wle  wl5   vdd_drv  0  wordline_driver
XD6   dec6   wle  wl6   vdd_drv  0  wordline_driver
XD7   dec7   wle  wl7   vdd_drv  0  wordline_driver
XD8   dec8   wle  wl8   vdd_drv  0  wordline_driver
XD9   dec9   wle  wl9   vdd_drv  0  wordline_driver
XD10  dec10  wle  wl10  vdd_drv  0  wordline_driver
XD11  dec11  wle  wl11  vdd_drv  0  wordline_driver
XD12  dec12  wle  wl12  vdd_drv  0  wordline_driver
XD13  dec13  wle  wl13  vdd_drv  0  wordline_driver
XD14  dec14  wle  wl14  vdd_drv  0  wordline_driver
XD15  dec15  wle  wl15  vdd_drv  0  wordline_driver

XL0   wl0   bl  0  wordline_load
XL1   wl1   bl  0  wordline_load
XL2   wl2   bl  0  wordline_load
XL3   wl3   bl  0  wordline_load
XL4   wl4   bl  0  wordline_load
XL5   wl5   bl  0  wordline_load
XL6   wl6   bl  0  wordline_load
XL7   wl7   bl  0  wordline_load
XL8   wl8   bl  0  wordline_load
XL9   wl9   bl  0  wordline_load
XL10  wl10  bl  0  wordline_load
XL11  wl11  bl  0  wordline_load
XL12  wl12  bl  0  wordline_load
XL13  wl13  bl  0  wordline_load
XL14  wl14  bl  0  wordline_load
XL15  wl15  bl  0  wordline_load

* ------------------------------------------------------------------------------
* Sense delay
* ------------------------------------------------------------------------------
XSD   se_launch  vdd_sen  se  iso  se_early_n  vdd_sen  0  sense_delay
XCSE  se   0  cparasitic  c=60f   $ 8 sense amplifiers and 8 output latches
XCISO iso  0  cparasitic  c=35f   $ 16 decoupling gates and wire

* ------------------------------------------------------------------------------
* Column and data holds
* ------------------------------------------------------------------------------
XHC   col_c    hold  col     col_n     vdd_hld  0  ctrl_hold
XHD0  wdata_c  hold  wdata0  wdata0_n  vdd_hld  0  ctrl_hold
XHD1  wdata_c  hold  wdata1  wdata1_n  vdd_hld  0  ctrl_hold
XHD2  wdata_c  hold  wdata2  wdata2_n  vdd_hld  0  ctrl_hold
XHD3  wdata_c  hold  wdata3  wdata3_n  vdd_hld  0  ctrl_hold
XHD4  wdata_c  hold  wdata4  wdata4_n  vdd_hld  0  ctrl_hold
XHD5  wdata_c  hold  wdata5  wdata5_n  vdd_hld  0  ctrl_hold
XHD6  wdata_c  hold  wdata6  wdata6_n  vdd_hld  0  ctrl_hold
XHD7  wdata_c  hold  wdata7  wdata7_n  vdd_hld  0  ctrl_hold

XCCOL   col       0  cparasitic  c=40f   $ 16 column-mux gates and wire
XCCOLN  col_n     0  cparasitic  c=40f
XCWD0   wdata0    0  cparasitic  c=5f    $ one write driver
XCWD0N  wdata0_n  0  cparasitic  c=5f
XCWD1   wdata1    0  cparasitic  c=5f
XCWD1N  wdata1_n  0  cparasitic  c=5f
XCWD2   wdata2    0  cparasitic  c=5f
XCWD2N  wdata2_n  0  cparasitic  c=5f
XCWD3   wdata3    0  cparasitic  c=5f
XCWD3N  wdata3_n  0  cparasitic  c=5f
XCWD4   wdata4    0  cparasitic  c=5f
XCWD4N  wdata4_n  0  cparasitic  c=5f
XCWD5   wdata5    0  cparasitic  c=5f
XCWD5N  wdata5_n  0  cparasitic  c=5f
XCWD6   wdata6    0  cparasitic  c=5f
XCWD6N  wdata6_n  0  cparasitic  c=5f
XCWD7   wdata7    0  cparasitic  c=5f
XCWD7N  wdata7_n  0  cparasitic  c=5f

* ------------------------------------------------------------------------------
* Analysis and figures
* ------------------------------------------------------------------------------
.options method=gear reltol=1e-4

.save v(vdd_dec) v(pre_n) v(se_launch) v(done) v(wle) v(hold) v(se) v(col) v(xdec.replica0) v(xdec.replica1)
.save i(vbuf) i(vdec) i(vwen) i(vdrv) i(vsen) i(vhld)
.save v(dec0) v(dec1) v(dec2) v(dec3) v(dec4) v(dec5) v(dec6) v(dec7)
.save v(dec8) v(dec9) v(dec10) v(dec11) v(dec12) v(dec13) v(dec14) v(dec15)
.save v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
.save v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)

.control
tran 10p 43n

* selected row, read flag and decoder bank of each cycle
compose selected values 0 15 5 10
compose reading  values 1 0 1 0
compose banks    values 0 1 0 1

let vs = v(vdd_dec)[length(v(vdd_dec)) - 1]
let vh = vs/2
let v90 = 0.9*vs
let v10 = 0.1*vs
let v02 = 0.02*vs
let failures = 0

let worst_dec = 0
let worst_wle = 0
let worst_wl90 = 0
let worst_unselected = 0
let worst_row_done = 0
let worst_se = 0
let worst_reopen = 0
let least_replica = 1
let least_hold = 1
let least_col = 1
let least_selected = 2000

foreach cycle 0 1 2 3
  let k = $cycle
  let tk = 2n + k*10n
  let tclk = tk + 50p
  let tend = tk + 10n
  let tfall = tk + 5n
  let s = selected[k]
  set sel = $&s
  let b = banks[k]
  set bank = $&b
  let failures_before = failures

* decoder, wle and selected word line
  let tpre = -1
  meas tran tpre when v(pre_n)=$&vh rise=1 td=$&tk
  let tdone = -1
  meas tran tdone when v(done)=$&vh rise=1 td=$&tk
  let twle = -1
  meas tran twle when v(wle)=$&vh rise=1 td=$&tk
  let twl90 = -1
  meas tran twl90 when v(wl$sel)=$&v90 rise=1 td=$&tk
  let twloff = -1
  meas tran twloff when v(wl$sel)=$&v10 fall=1 td=$&tk
  let thold = -1
  meas tran thold when v(hold)=$&vh fall=1 td=$&tk
  let trep = -1
  meas tran trep when v(xdec.replica$bank)=$&vh fall=1 td=$&tk
  let vkeep = -1
  meas tran vkeep min v(dec$sel) from=$&tk to=$&tfall
  let tcol = -1
  meas tran tcol when v(col)=$&vh cross=1 td=$&tfall
  if (tpre < 0) | (tdone < 0) | (twle < 0) | (twl90 < 0) | (twloff < 0) | (thold < 0) | (trep < 0) | (tcol < 0) | (vkeep < 0)
    echo "error: cycle $cycle: a decoder or word-line measure failed"
    let failures = failures + 1
  else
    let tdec = (tdone - tpre)*1e9
    let tw = (twle - tclk)*1e9
    let tw90 = (twl90 - twle)*1e9
    let hmargin = (thold - twloff)*1e9
    let cmargin = (tcol - twloff)*1e9
    echo "c{$cycle}_t_dec_ns = $&tdec"
    echo "c{$cycle}_t_wle_ns = $&tw"
    echo "c{$cycle}_t_wl90_ns = $&tw90"
    echo "c{$cycle}_hold_margin_ns = $&hmargin"
    echo "c{$cycle}_col_margin_ns = $&cmargin"
    if tdec > worst_dec
      let worst_dec = tdec
    end
    if tw > worst_wle
      let worst_wle = tw
    end
    if tw90 > worst_wl90
      let worst_wl90 = tw90
    end
    if hmargin < least_hold
      let least_hold = hmargin
    end
    if cmargin < least_col
      let least_col = cmargin
    end
    let vkeep_mv = vkeep*1e3
    echo "c{$cycle}_v_selected_min_mv = $&vkeep_mv"
    if vkeep_mv < least_selected
      let least_selected = vkeep_mv
    end
  end

* unselected rows: decoder fall against the replica, word-line peak; rows of
* the other bank are already low at the edge and are not timed
  let tlast = 0
  let vpeak = 0
  let vdone = 0
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let r = $row
    if r <> s
      let vstart = -1
      meas tran vstart find v(dec$row) at=$&tk
      if vstart > vh
        let tr = -1
        meas tran tr when v(dec$row)=$&vh fall=1 td=$&tk
        if tr < 0
          echo "error: cycle $cycle: row $row did not fall"
          let failures = failures + 1
        else
          if tr > tlast
            let tlast = tr
          end
        end
      end
      let vm = -1
      meas tran vm max v(wl$row) from=$&tk to=$&tend
      if vm > vpeak
        let vpeak = vm
      end
      let vd = -1
      meas tran vd find v(dec$row) at=$&tdone
      if vd > vdone
        let vdone = vd
      end
    end
  end
  if failures = failures_before
    let lag = (trep - tlast)*1e12
    let vpeak_mv = vpeak*1e3
    let vdone_mv = vdone*1e3
    echo "c{$cycle}_replica_lag_ps = $&lag"
    echo "c{$cycle}_v_unselected_mv = $&vpeak_mv"
    echo "c{$cycle}_v_row_at_done_mv = $&vdone_mv"
    if lag < least_replica*1e12
      let least_replica = lag/1e12
    end
    if vpeak_mv > worst_unselected
      let worst_unselected = vpeak_mv
    end
    if vdone_mv > worst_row_done
      let worst_row_done = vdone_mv
    end
  end

* sense delay and word-line reopening in reads
  let rd = reading[k]
  if rd > 0
    let tsl = -1
    meas tran tsl when v(se_launch)=$&vh rise=1 td=$&tk
    let tse = -1
    meas tran tse when v(se)=$&vh rise=1 td=$&tk
    let tshut = -1
    meas tran tshut when v(wl$sel)=$&v02 fall=1 td=$&tk
    if (tsl < 0) | (tse < 0) | (tshut < 0)
      echo "error: cycle $cycle: a sense-delay measure failed"
      let failures = failures + 1
    else
      let tsd = (tse - tsl)*1e9
      let tquiet = tshut + 200p
      let vr = -1
      meas tran vr max v(wl$sel) from=$&tquiet to=$&tend
      let vr_mv = vr*1e3
      echo "c{$cycle}_t_se_ns = $&tsd"
      echo "c{$cycle}_v_reopen_mv = $&vr_mv"
      if tsd > worst_se
        let worst_se = tsd
      end
      if vr_mv > worst_reopen
        let worst_reopen = vr_mv
      end
    end
  end
end

* energy per cycle of each group over the four cycles
foreach group buf dec wen drv sen hld
  let q = 0
  meas tran q integ i(v$group) from=2n to=42n
  let e{$group} = -q*vs/4*1e12
end

* summary, left out when a measure failed so that its figures are missing
if failures = 0
  let least_replica_ps = least_replica*1e12
  echo "t_dec_ns = $&worst_dec"
  echo "t_wle_ns = $&worst_wle"
  echo "t_wl90_ns = $&worst_wl90"
  echo "v_unselected_mv = $&worst_unselected"
  echo "v_row_at_done_mv = $&worst_row_done"
  echo "t_se_ns = $&worst_se"
  echo "v_reopen_mv = $&worst_reopen"
  echo "v_selected_min_mv = $&least_selected"
  echo "replica_lag_ps = $&least_replica_ps"
  echo "hold_margin_ns = $&least_hold"
  echo "col_margin_ns = $&least_col"
  echo "e_buffers_pj = $&ebuf"
  echo "e_decoder_pj = $&edec"
  echo "e_enable_pj = $&ewen"
  echo "e_drivers_pj = $&edrv"
  echo "e_sense_delay_pj = $&esen"
  echo "e_holds_pj = $&ehld"
end
echo "measure_failures = $&failures"
.endc

.end
