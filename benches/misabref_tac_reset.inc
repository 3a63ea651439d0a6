* misabref_tac held in reset, for the benches that run more than one analysis
* ngspice starts Icarus once in a process, so a deck that re-runs an analysis (a trim search, a
* temperature loop, an operating point before an AC run) cannot co-simulate the RTL. Held in
* reset, the register's outputs are low, so here the output buffers see the reset level.
.subckt misabref_tac dvdd dvss tck tdi tld rst_n tdo sel_vbg sel_ptat sel_vout force
XBTDO tdo dvss dvdd dvss tac_buffer
XBVBG sel_vbg dvss dvdd dvss tac_buffer
XBPTAT sel_ptat dvss dvdd dvss tac_buffer
XBVOUT sel_vout dvss dvdd dvss tac_buffer
XBFORCE force dvss dvdd dvss tac_buffer
.ends misabref_tac

.include tac_buffer.inc
