* misabref's pins at trim code 16, controller held in reset, 25 pF at VOUT
RT4 avdd trim4 10k
RT3 trim3 0 10k
RT2 trim2 0 10k
RT1 trim1 0 10k
RT0 trim0 0 10k

* tester port idle, RST_N low
VTAC tac_low 0 0
RTCK tac_low tck 1k
RTDI tac_low tdi 1k
RTLD tac_low tld 1k
RRST tac_low rst_n 1k
CTDO tdo 0 1p

XDUT avdd 0 dvdd vout atest trim0 trim1 trim2 trim3 trim4 tck tdi tld rst_n tdo misabref
XCDEC vout 0 cap_cmim w=129.1u l=129.1u
