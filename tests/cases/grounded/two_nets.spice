* two bit lines with one coupling capacitor, written for the split tests
.subckt pair bl blb dl vdd vss
X0 dl bl vss vss sg13_lv_nmos w=0.5u l=0.13u
Cw0 bl blb 2.5f
Cw1 bl vss 4f
Cw2 dl vdd 1.5f
.ends pair
