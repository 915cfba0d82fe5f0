* ==============================================================================
* precharge.sp  -  bit-line or data-line precharge and equalize
* ==============================================================================

.subckt precharge bl blb pre_n vdd

XMP1  bl   pre_n  vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1   $ 126 uA/um at ss_cold (tables), 49 fF back in 1.5 ns
XMP2  blb  pre_n  vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1   $ matched to XMP1
XMP3  bl   pre_n  blb  vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1   $ equalizer, removes the residual split

.ends precharge
