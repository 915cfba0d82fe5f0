* ==============================================================================
* bitcell.sp  -  6T SRAM bitcell
* ==============================================================================

.subckt bitcell bl blb wl vdd vss

XPU1  q   qb  vdd  vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1   $ draft
XPD1  q   qb  vss  vss  sg13_lv_nmos w=0.30u l=0.13u ng=1   $ draft
XAX1  bl  wl  q    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1   $ draft
XPU2  qb  q   vdd  vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1   $ draft
XPD2  qb  q   vss  vss  sg13_lv_nmos w=0.30u l=0.13u ng=1   $ draft
XAX2  blb wl  qb   vss  sg13_lv_nmos w=0.20u l=0.13u ng=1   $ draft

.ends bitcell
