* ==============================================================================
* sense_delay.sp  -  inverter chain and AND timing sense enable
* ==============================================================================

.subckt sense_delay se_launch we_en_n se iso se_early_n vdd vss

* ------------------------------------------------------------------------------
* Delay chain
* ------------------------------------------------------------------------------
* Each pair adds about 0.1 ns at tt. To change the delay, add or remove a
* pair and move XMAP2, XMAN1, XMTP and XMTN to the last node of the chain.
XMC1P   pair1a  se_launch  vdd  vdd  sg13_lv_pmos  w=0.3u   l=0.23u  ng=1  $ long L, about 50 ps a stage at tt
XMC1N   pair1a  se_launch  vss  vss  sg13_lv_nmos  w=0.15u  l=0.23u  ng=1  $ half the PMOS
XMC2P   pair1   pair1a     vdd  vdd  sg13_lv_pmos  w=0.3u   l=0.23u  ng=1
XMC2N   pair1   pair1a     vss  vss  sg13_lv_nmos  w=0.15u  l=0.23u  ng=1

XMC3P   pair2a  pair1      vdd  vdd  sg13_lv_pmos  w=0.3u   l=0.23u  ng=1
XMC3N   pair2a  pair1      vss  vss  sg13_lv_nmos  w=0.15u  l=0.23u  ng=1
XMC4P   pair2   pair2a     vdd  vdd  sg13_lv_pmos  w=0.3u   l=0.23u  ng=1
XMC4N   pair2   pair2a     vss  vss  sg13_lv_nmos  w=0.15u  l=0.23u  ng=1

XMC5P   pair3a  pair2      vdd  vdd  sg13_lv_pmos  w=0.3u   l=0.23u  ng=1
XMC5N   pair3a  pair2      vss  vss  sg13_lv_nmos  w=0.15u  l=0.23u  ng=1
XMC6P   pair3   pair3a     vdd  vdd  sg13_lv_pmos  w=0.3u   l=0.23u  ng=1
XMC6N   pair3   pair3a     vss  vss  sg13_lv_nmos  w=0.15u  l=0.23u  ng=1

XMC7P   pair4a  pair3      vdd  vdd  sg13_lv_pmos  w=0.3u   l=0.23u  ng=1
XMC7N   pair4a  pair3      vss  vss  sg13_lv_nmos  w=0.15u  l=0.23u  ng=1
XMC8P   pair4   pair4a     vdd  vdd  sg13_lv_pmos  w=0.3u   l=0.23u  ng=1
XMC8N   pair4   pair4a     vss  vss  sg13_lv_nmos  w=0.15u  l=0.23u  ng=1

XMC9P   pair5a  pair4      vdd  vdd  sg13_lv_pmos  w=0.3u   l=0.23u  ng=1
XMC9N   pair5a  pair4      vss  vss  sg13_lv_nmos  w=0.15u  l=0.23u  ng=1
XMC10P  pair5   pair5a     vdd  vdd  sg13_lv_pmos  w=0.3u   l=0.23u  ng=1
XMC10N  pair5   pair5a     vss  vss  sg13_lv_nmos  w=0.15u  l=0.23u  ng=1

XMC11P  pair6a  pair5      vdd  vdd  sg13_lv_pmos  w=0.3u   l=0.23u  ng=1
XMC11N  pair6a  pair5      vss  vss  sg13_lv_nmos  w=0.15u  l=0.23u  ng=1
XMC12P  pair6   pair6a     vdd  vdd  sg13_lv_pmos  w=0.3u   l=0.23u  ng=1
XMC12N  pair6   pair6a     vss  vss  sg13_lv_nmos  w=0.15u  l=0.23u  ng=1

XMC13P  pair7a  pair6      vdd  vdd  sg13_lv_pmos  w=0.3u   l=0.23u  ng=1
XMC13N  pair7a  pair6      vss  vss  sg13_lv_nmos  w=0.15u  l=0.23u  ng=1
XMC14P  pair7   pair7a     vdd  vdd  sg13_lv_pmos  w=0.3u   l=0.23u  ng=1
XMC14N  pair7   pair7a     vss  vss  sg13_lv_nmos  w=0.15u  l=0.23u  ng=1

XMC15P  pair8a  pair7      vdd  vdd  sg13_lv_pmos  w=0.3u   l=0.23u  ng=1
XMC15N  pair8a  pair7      vss  vss  sg13_lv_nmos  w=0.15u  l=0.23u  ng=1
XMC16P  pair8   pair8a     vdd  vdd  sg13_lv_pmos  w=0.3u   l=0.23u  ng=1
XMC16N  pair8   pair8a     vss  vss  sg13_lv_nmos  w=0.15u  l=0.23u  ng=1

* ------------------------------------------------------------------------------
* se = se_launch AND delayed se_launch
* ------------------------------------------------------------------------------
XMAP1   se_n    se_launch  vdd    vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1  $ se_launch low ends se at once
XMAP2   se_n    pair8      vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ holds se off until the chain has risen
XMAN1   se_n    pair8      stack  vss  sg13_lv_nmos  w=0.6u  l=0.13u  ng=1  $ chain output arrives last, next to the output
XMAN2   stack   se_launch  vss    vss  sg13_lv_nmos  w=0.6u  l=0.13u  ng=1  $ stack of two

XMOP    se      se_n       vdd    vdd  sg13_lv_pmos  w=5.4u  l=0.18u  ng=6  $ 60 fF of sense amplifiers and latches, long L for leakage
XMON    se      se_n       vss    vss  sg13_lv_nmos  w=2u    l=0.13u  ng=2  $ se falls within 0.3 ns of se_launch at ss_cold

* ------------------------------------------------------------------------------
* Early close of the word line
* ------------------------------------------------------------------------------
* se_early_n falls with se_n, so in a read the word line starts to close as se
* rises. It is taken from the chain rather than from se_n because se_n rises
* one gate after se_launch falls, about when wl_en falls, and could reopen the
* word line after a read. The chain output falls about 0.8 ns later.
XMTP    se_early_n pair8   vdd    vdd  sg13_lv_pmos  w=0.4u  l=0.13u  ng=1  $ rise after the chain has run down is not timed
XMTN    se_early_n pair8   vss    vss  sg13_lv_nmos  w=0.8u  l=0.13u  ng=1  $ NAND3 gates in the word-line enable and wire, about 10 fF

* ------------------------------------------------------------------------------
* iso = se OR we_en
* ------------------------------------------------------------------------------
* iso is taken from se_n beside the se inverter, so in a read it rises with se
* and ahead of each sense amplifier's tail, which follows se through two more
* inverters. In a write it rises with the buffered we_en.
XMIP1   iso     se_n       vdd    vdd  sg13_lv_pmos  w=3u    l=0.18u  ng=3  $ 16 decoupling gates and wire, about 35 fF, as fast as se; long L for leakage
XMIP2   iso     we_en_n    vdd    vdd  sg13_lv_pmos  w=1u    l=0.18u  ng=1  $ a write has until done to isolate the latch
XMIN1   iso     we_en_n    istack vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ fall at the clock edge is not timed
XMIN2   istack  se_n       vss    vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ stack of two

.ends sense_delay
