* output buffer of the controller on DVDD, sized as the library's buf_2
.subckt tac_buffer out in dvdd dvss
XN0 mid in dvss dvss sg13_lv_nmos w=0.64u l=0.13u
XP0 mid in dvdd dvdd sg13_lv_pmos w=1.0u l=0.13u
XN1 out mid dvss dvss sg13_lv_nmos w=1.48u l=0.13u ng=2
XP1 out mid dvdd dvdd sg13_lv_pmos w=2.24u l=0.13u ng=2
.ends tac_buffer
