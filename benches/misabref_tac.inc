* misabref_tac for the macro runs: the controller's RTL in Icarus through d_cosim, DVDD-level pins
* Needs build/logic/misabref_tac.vvp (make logic).
.subckt misabref_tac dvdd dvss tck tdi tld rst_n tdo sel_vbg sel_ptat sel_vout force

* input receivers, threshold near DVDD/2 at every corner
AIN [%vd(tck dvss) %vd(tdi dvss) %vd(tld dvss) %vd(rst_n dvss)] [tck_d tdi_d tld_d rst_pin_d] tac_receiver
.model tac_receiver adc_bridge(in_low=0.5 in_high=0.6 rise_delay=100p fall_delay=100p)

* Silicon clears the flops while RST_N is low, and Icarus clears them on its falling edge, which
* a RST_N held low from time zero never has. So the register's RST_N starts high for its first
* nanosecond, while DVDD is still zero, and the RTL sees the falling edge of power-on.
VPOR power_on dvss PWL(0 1 1n 1 1.1n 0)
APOR [%vd(power_on dvss)] [power_on_d] tac_receiver
AORR [rst_pin_d power_on_d] rst_n_d tac_or
.model tac_or d_or(rise_delay=1p fall_delay=1p)

* register and decode
ATAC [tck_d tdi_d tld_d rst_n_d] [tdo_d vbg_d ptat_d vout_d force_d] tac_rtl
.model tac_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/misabref_tac.vvp"]

* An unknown output lands halfway between the rails, so that it shows at the mux.
AOUT [tdo_d vbg_d ptat_d vout_d force_d] [tdo_a vbg_a ptat_a vout_a force_a] tac_core
.model tac_core dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=200p t_fall=200p)

* output buffers on DVDD
XBTDO tdo tdo_a dvdd dvss tac_buffer
XBVBG sel_vbg vbg_a dvdd dvss tac_buffer
XBPTAT sel_ptat ptat_a dvdd dvss tac_buffer
XBVOUT sel_vout vout_a dvdd dvss tac_buffer
XBFORCE force force_a dvdd dvss tac_buffer
.ends misabref_tac

.include tac_buffer.inc
