* misabref top level
.subckt misabref avdd avss dvdd vout atest trim0 trim1 trim2 trim3 trim4 tck tdi tld rst_n tdo

XCORE avdd avss vg va vb vbg vbgf vptat trim_hi trim_lo ib_ea ib_buf bg_core
XAMP avdd avss vb va vg ib_ea bg_erramp
XSTART avdd avss vg bg_startup
XTRIM trim_hi trim_lo trim0 trim1 trim2 trim3 trim4 avss bg_trim
XMUX avdd avss dvdd vbg vptat vbgf vout bufin atest sel_vbg sel_ptat sel_vout force force_hv test_mux
XBUF avdd avss bufin vout vout ib_buf force_hv ref_buffer
XTAC dvdd avss tck tdi tld rst_n tdo sel_vbg sel_ptat sel_vout force misabref_tac ; test-access controller, logic/misabref_tac.sv

* estimated wire loads
XWVBGF vbgf avss cparasitic c=40f   ; core filter to mux, about 200 um of Metal2
XWBUFIN bufin avss cparasitic c=40f ; mux to buffer input, about 200 um
XWVOUT vout avss cparasitic c=80f   ; buffer output to the macro pin, about 400 um of wide Metal3
XWATEST atest avss cparasitic c=60f ; mux to the ATEST pin, about 300 um
XWVBG vbg avss cparasitic c=20f     ; core to mux observe switch, about 100 um
XWVPTAT vptat avss cparasitic c=20f ; core to mux observe switch, about 100 um
XWIBUF ib_buf avss cparasitic c=30f ; PTAT bias across to the buffer, about 150 um
XWSEL1 sel_vbg avss cparasitic c=10f ; controller to mux selects, about 50 um each
XWSEL2 sel_ptat avss cparasitic c=10f ; as XWSEL1
XWSEL3 sel_vout avss cparasitic c=10f ; as XWSEL1
XWSEL4 force avss cparasitic c=10f ; as XWSEL1
.ends misabref
