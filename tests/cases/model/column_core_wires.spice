* A made-up extraction of a two-net subcircuit, for the capacitance reader
.subckt column_core bl wl15 vdd vss
X0 bl wl15 q vss sg13_lv_nmos w=0.2u l=0.13u
Cw0 bl vss 2.5e-15
Cw1 bl wl15 0.5f
Cw2 wl15 vss 1.25e-15
.ends
