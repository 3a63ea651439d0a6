* misabref at trim code 16 in normal mode, 25 pF at VOUT; the deck supplies avdd and dvdd
.include ../ip/bg_core.spice
.include ../ip/bg_erramp.spice
.include ../ip/bg_startup.spice
.include ../ip/bg_trim.spice
.include ../ip/test_mux.spice
.include ../ip/ref_buffer.spice
.include ../ip/misabref.spice

RT4 avdd trim4 10k
RT3 trim3 0 10k
RT2 trim2 0 10k
RT1 trim1 0 10k
RT0 trim0 0 10k

VSEL sel_low 0 0
RSV sel_low sel_vbg 1k
RSP sel_low sel_ptat 1k
RSO sel_low sel_vout 1k
RSF sel_low force 1k

XDUT avdd 0 dvdd vout atest trim0 trim1 trim2 trim3 trim4 sel_vbg sel_ptat sel_vout force misabref
XCDEC vout 0 cap_cmim w=129.1u l=129.1u
