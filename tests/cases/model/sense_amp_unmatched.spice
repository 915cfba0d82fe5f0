* A sense amplifier whose input pair is drawn unequal, which the model refuses
.subckt sense_amp dl dlb se sa sab vdd vss
XMN3 n1 dlb tail vss sg13_lv_nmos w=2.0u l=0.5u ng=2
XMN4 n2 dl tail vss sg13_lv_nmos w=1.0u l=0.5u ng=2
XMN1 sa sab n1 vss sg13_lv_nmos w=2.0u l=0.5u ng=1
XMN2 sab sa n2 vss sg13_lv_nmos w=2.0u l=0.5u ng=1
XMP1 sa sab vdd vdd sg13_lv_pmos w=2.0u l=0.5u ng=1
XMP2 sab sa vdd vdd sg13_lv_pmos w=2.0u l=0.5u ng=1
.ends sense_amp
