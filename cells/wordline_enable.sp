* ==============================================================================
* wordline_enable.sp  -  word-line enable gate and column hold strobe
* ==============================================================================

.subckt wordline_enable wl_en done se_early_n wle hold vdd vss

* ------------------------------------------------------------------------------
* wle = wl_en AND done AND se_early_n
* ------------------------------------------------------------------------------
* se_early_n falls with the sense delay's se_n, so a read closes the line as
* se rises. At the falling clock edge it rises only after the delay chain has
* run down, long after wl_en has fallen, so wle never opens again after a read.
XMGP1  wle_n   wl_en       vdd    vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=2   $ any input low closes the line
XMGP2  wle_n   done        vdd    vdd  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1   $ done falls after wl_en, never first
XMGP3  wle_n   se_early_n  vdd    vdd  sg13_lv_pmos  w=3u     l=0.13u  ng=3   $ wider than XMGP1, so the line closes soon after se
XMGN1  wle_n   done        gate1  vss  sg13_lv_nmos  w=2.4u   l=0.13u  ng=2   $ done arrives last, so it sits next to the output
XMGN2  gate1   wl_en       gate2  vss  sg13_lv_nmos  w=2.4u   l=0.13u  ng=2   $ stack of three
XMGN3  gate2   se_early_n  vss    vss  sg13_lv_nmos  w=2.4u   l=0.13u  ng=2   $ same

XMWP   wle     wle_n   vdd    vdd  sg13_lv_pmos  w=9u     l=0.15u  ng=9   $ 16 driver inputs, 17 precharge gates and wire, about 60 fF
XMWN   wle     wle_n   vss    vss  sg13_lv_nmos  w=4u     l=0.13u  ng=4   $ closes the lines after se

* ------------------------------------------------------------------------------
* Delayed copy of wle
* ------------------------------------------------------------------------------
* Two slow pairs outlast the driver's NAND and inverter and the line's own
* fall at every corner, so hold falls only after the word line has closed.
XMD1P  late1   wle     vdd    vdd  sg13_lv_pmos  w=0.3u   l=0.25u  ng=1   $ long L for delay
XMD1N  late1   wle     vss    vss  sg13_lv_nmos  w=0.15u  l=0.25u  ng=1   $ same
XMD2P  late2   late1   vdd    vdd  sg13_lv_pmos  w=0.3u   l=0.25u  ng=1   $ same
XMD2N  late2   late1   vss    vss  sg13_lv_nmos  w=0.15u  l=0.25u  ng=1   $ same
XMD3P  late3   late2   vdd    vdd  sg13_lv_pmos  w=0.3u   l=0.25u  ng=1   $ same
XMD3N  late3   late2   vss    vss  sg13_lv_nmos  w=0.15u  l=0.25u  ng=1   $ same
XMD4P  late4   late3   vdd    vdd  sg13_lv_pmos  w=0.3u   l=0.25u  ng=1   $ same
XMD4N  late4   late3   vss    vss  sg13_lv_nmos  w=0.15u  l=0.25u  ng=1   $ same

* ------------------------------------------------------------------------------
* hold = wle OR delayed wle
* ------------------------------------------------------------------------------
XMHP1  hold_p  wle     vdd    vdd  sg13_lv_pmos  w=1.2u   l=0.13u  ng=1   $ series pair, twice the inverter PMOS
XMHP2  hold_n  late4   hold_p vdd  sg13_lv_pmos  w=1.2u   l=0.13u  ng=1   $ same
XMHN1  hold_n  wle     vss    vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1   $ hold rises with wle
XMHN2  hold_n  late4   vss    vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1   $ same

XMOP   hold    hold_n  vdd    vdd  sg13_lv_pmos  w=1.6u   l=0.18u  ng=1   $ nine latch clocks and wire, long L for standby leakage
XMON   hold    hold_n  vss    vss  sg13_lv_nmos  w=0.6u   l=0.13u  ng=1   $ same edge rate as the PMOS

.ends wordline_enable
