* ==============================================================================
* column_mux.sp  -  transmission-gate column select, one pair
* ==============================================================================
* Reads pass levels near vdd through the PMOS, writes pass 0 through the NMOS.

.subckt column_mux bl blb dl dlb sel sel_n vdd vss

XMN1  bl   sel    dl   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1   $ write path, pulls the bit line below the flip point
XMN2  blb  sel    dlb  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1   $ matched to XMN1
XMP1  bl   sel_n  dl   vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1   $ read path near vdd
XMP2  blb  sel_n  dlb  vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1   $ matched to XMP1

.ends column_mux
