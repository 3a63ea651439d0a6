* test_mux: analog test mux with DVDD-to-AVDD select shifters
.subckt test_mux avdd avss dvdd vbg vptat vbgf vout bufin atest sel_vbg sel_ptat sel_vout force force_hv

* Select shifters. Each node is pulled down only through the select line in series with dvdd,
* against a weak AVDD pull-up, so every test switch stays open while DVDD is absent.
XMPU1 vbg_n avss avdd avdd sg13_hv_pmos w=0.5u l=20u ng=1      ; weak pull-up, about 1 uA, no DC path in normal mode
XMNS1 vbg_n sel_vbg vbg_stack avss sg13_hv_nmos w=2u l=0.45u ng=1    ; 1.08 V gate at ss and -40 C sinks over 10x the pull-up
XMND1 vbg_stack dvdd avss avss sg13_hv_nmos w=2u l=0.45u ng=1        ; same as the select device
XMPI1 vbg_hv vbg_n avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1     ; logic inverter, speed uncritical
XMNI1 vbg_hv vbg_n avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1  ; logic inverter, speed uncritical

XMPU2 ptat_n avss avdd avdd sg13_hv_pmos w=0.5u l=20u ng=1     ; weak pull-up, about 1 uA, no DC path in normal mode
XMNS2 ptat_n sel_ptat ptat_stack avss sg13_hv_nmos w=2u l=0.45u ng=1 ; 1.08 V gate at ss and -40 C sinks over 10x the pull-up
XMND2 ptat_stack dvdd avss avss sg13_hv_nmos w=2u l=0.45u ng=1       ; same as the select device
XMPI2 ptat_hv ptat_n avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1   ; logic inverter, speed uncritical
XMNI2 ptat_hv ptat_n avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; logic inverter, speed uncritical

XMPU3 vout_n avss avdd avdd sg13_hv_pmos w=0.5u l=20u ng=1     ; weak pull-up, about 1 uA, no DC path in normal mode
XMNS3 vout_n sel_vout vout_stack avss sg13_hv_nmos w=2u l=0.45u ng=1 ; 1.08 V gate at ss and -40 C sinks over 10x the pull-up
XMND3 vout_stack dvdd avss avss sg13_hv_nmos w=2u l=0.45u ng=1       ; same as the select device

XMPU4 force_n avss avdd avdd sg13_hv_pmos w=0.5u l=20u ng=1    ; weak pull-up, about 1 uA, no DC path in normal mode
XMNS4 force_n force force_stack avss sg13_hv_nmos w=2u l=0.45u ng=1  ; 1.08 V gate at ss and -40 C sinks over 10x the pull-up
XMND4 force_stack dvdd avss avss sg13_hv_nmos w=2u l=0.45u ng=1      ; same as the select device
XMPI4 force_hv force_n avdd avdd sg13_hv_pmos w=4u l=0.4u ng=2 ; drives the buffer's force-pair switches
XMNI4 force_hv force_n avss avss sg13_hv_nmos w=2u l=0.45u ng=1 ; drives the buffer's force-pair switches

* Observe priority: vbg over ptat over vout, and force blocks all three
XMPA1 vbg_pa vbg_n avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1     ; NOR2 stack, speed uncritical
XMPA2 vbg_on force_hv vbg_pa avdd sg13_hv_pmos w=1u l=0.4u ng=1 ; NOR2 stack, speed uncritical
XMNA1 vbg_on vbg_n avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1  ; NOR2 pull-down, speed uncritical
XMNA2 vbg_on force_hv avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; NOR2 pull-down, speed uncritical
XMPB1 vbg_off vbg_on avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1   ; gate driver for small switches
XMNB1 vbg_off vbg_on avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; gate driver for small switches

XMPA3 ptat_pa ptat_n avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1   ; NOR3 stack, speed uncritical
XMPA4 ptat_pb vbg_hv ptat_pa avdd sg13_hv_pmos w=1u l=0.4u ng=1 ; NOR3 stack, speed uncritical
XMPA5 ptat_on force_hv ptat_pb avdd sg13_hv_pmos w=1u l=0.4u ng=1 ; NOR3 stack, speed uncritical
XMNA3 ptat_on ptat_n avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; NOR3 pull-down, speed uncritical
XMNA4 ptat_on vbg_hv avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; NOR3 pull-down, speed uncritical
XMNA5 ptat_on force_hv avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; NOR3 pull-down, speed uncritical
XMPB2 ptat_off ptat_on avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1 ; gate driver for small switches
XMNB2 ptat_off ptat_on avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; gate driver for small switches

XMPA6 vout_pa vout_n avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1   ; NOR4 stack, speed uncritical
XMPA7 vout_pb vbg_hv vout_pa avdd sg13_hv_pmos w=1u l=0.4u ng=1 ; NOR4 stack, speed uncritical
XMPA8 vout_pc ptat_hv vout_pb avdd sg13_hv_pmos w=1u l=0.4u ng=1 ; NOR4 stack, speed uncritical
XMPA9 vout_on force_hv vout_pc avdd sg13_hv_pmos w=1u l=0.4u ng=1 ; NOR4 stack, speed uncritical
XMNA6 vout_on vout_n avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; NOR4 pull-down, speed uncritical
XMNA7 vout_on vbg_hv avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; NOR4 pull-down, speed uncritical
XMNA8 vout_on ptat_hv avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; NOR4 pull-down, speed uncritical
XMNA9 vout_on force_hv avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; NOR4 pull-down, speed uncritical
XMPB3 vout_off vout_on avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1 ; gate driver for small switches
XMNB3 vout_off vout_on avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; gate driver for small switches

* Break-before-make between the vbgf and force paths. Each path opens on the undelayed edge
* and closes only on a delayed copy of it. Both delays are fed forward from force_hv and force_n
* with no path through the other side's gates, because a cross-coupled pair forms a latch that
* resolves regeneratively while AVDD rises through the thresholds.
XMPC0 normal_pv vbg_hv avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1 ; NOR3 stack, speed uncritical
XMPC1 normal_pa force_hv normal_pv avdd sg13_hv_pmos w=1u l=0.4u ng=1 ; NOR3 stack, speed uncritical
XMPC2 normal_on force_late normal_pa avdd sg13_hv_pmos w=1u l=0.4u ng=1 ; NOR3 stack, speed uncritical
XMNC0 normal_on vbg_hv avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; NOR3 pull-down, speed uncritical
XMNC1 normal_on force_hv avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; NOR3 pull-down, speed uncritical
XMNC2 normal_on force_late avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; NOR3 pull-down, speed uncritical
XMPD1 normal_off normal_on avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1 ; gate driver for small switches
XMND5 normal_off normal_on avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; gate driver for small switches

XMPC3 force_pa force_n avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1 ; NOR2 stack, speed uncritical
XMPC4 force_on release_late force_pa avdd sg13_hv_pmos w=1u l=0.4u ng=1 ; NOR2 stack, speed uncritical
XMNC3 force_on force_n avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; NOR2 pull-down, speed uncritical
XMNC4 force_on release_late avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; NOR2 pull-down, speed uncritical
XMPD2 force_off force_on avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1 ; gate driver for small switches
XMND6 force_off force_on avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; gate driver for small switches

* dead-time delays: force_late is force_hv and release_late is force_n, each about 20 ns late
XMPE1 release_delay1 force_hv avdd avdd sg13_hv_pmos w=0.5u l=8u ng=1 ; long gate for about 10 ns each stage
XMNE1 release_delay1 force_hv avss avss sg13_hv_nmos w=0.5u l=8u ng=1 ; long gate for about 10 ns each stage
XMPE2 release_delay2 release_delay1 avdd avdd sg13_hv_pmos w=0.5u l=8u ng=1 ; long gate for about 10 ns each stage
XMNE2 release_delay2 release_delay1 avss avss sg13_hv_nmos w=0.5u l=8u ng=1 ; long gate for about 10 ns each stage
XMPE3 release_late release_delay2 avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1 ; restores a sharp edge
XMNE3 release_late release_delay2 avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; restores a sharp edge

XMPE4 force_delay1 force_n avdd avdd sg13_hv_pmos w=0.5u l=8u ng=1 ; long gate for about 10 ns each stage
XMNE4 force_delay1 force_n avss avss sg13_hv_nmos w=0.5u l=8u ng=1 ; long gate for about 10 ns each stage
XMPE5 force_delay2 force_delay1 avdd avdd sg13_hv_pmos w=0.5u l=8u ng=1 ; long gate for about 10 ns each stage
XMNE5 force_delay2 force_delay1 avss avss sg13_hv_nmos w=0.5u l=8u ng=1 ; long gate for about 10 ns each stage
XMPE6 force_late force_delay2 avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1 ; restores a sharp edge
XMNE6 force_late force_delay2 avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; restores a sharp edge

* vbgf to bufin. Observe VBG opens this path as well and bufin holds on XCHOLD, because the
* tester's 100 pF at ATEST pulls vbg down and its 150 kOhm source needs about 100 us to recover.
* The hold is switched off in force mode, so that the force path drives only the buffer's input.
XMNH bufin force_n hold avss sg13_hv_nmos w=2u l=0.45u ng=1 ; closed unless forcing, gate at AVDD
XCHOLD hold avss cap_cmim w=73u l=73u ; 8 pF: the PMOS switches' GIDL at 125 C moves it 0.5 mV in 100 us
XMNN vbgf normal_on bufin avss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; narrow: its channel charge steps bufin when the path opens, 0.8 mV at 1 um
XMPN vbgf normal_off bufin avdd sg13_hv_pmos w=1u l=0.4u ng=1  ; balances the NMOS charge injection

* Force path. The middle node sits at vbgf while open, so the bufin-side switch sees no voltage.
XMNF1 bufin force_on force_mid avss sg13_hv_nmos w=1u l=0.45u ng=1 ; 0.8 V end of the force range into the bufin load
XMPF1 bufin force_off force_mid avdd sg13_hv_pmos w=2u l=0.4u ng=1 ; 1.6 V end of the force range at ss; its GIDL charges the hold
XMNF2 force_mid force_on atest avss sg13_hv_nmos w=1u l=1u ng=1    ; long to cut leakage to a grounded atest
XMPF2 force_mid force_off atest avdd sg13_hv_pmos w=2u l=0.4u ng=1 ; 1.6 V end of the force range at ss
XMNF3 force_mid force_off vbgf avss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; holds only leakage
XCMF force_mid avss cap_cmim w=5.8u l=5.8u ; 50 fF, see below

* Observe vbg, middle node at vbgf while open. Each middle node carries 50 fF, because with the
* switches' junctions alone it floats while AVDD is below the thresholds, is charged by gate
* coupling and then snaps to its level in picoseconds when the logic resolves; ngspice stops on
* that edge at the slow corner ("timestep too small").
XMNV1 vbg vbg_on vbg_mid avss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; small, a 1 GOhm meter needs no low Ron
XMPV1 vbg vbg_off vbg_mid avdd sg13_hv_pmos w=0.5u l=0.4u ng=1 ; small, a 1 GOhm meter needs no low Ron
XMNV2 vbg_mid vbg_on atest avss sg13_hv_nmos w=0.5u l=1u ng=1  ; long to cut leakage to a grounded atest
XMPV2 vbg_mid vbg_off atest avdd sg13_hv_pmos w=0.5u l=0.4u ng=1 ; small, a 1 GOhm meter needs no low Ron
XMNV3 vbg_mid vbg_off vbgf avss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; holds only leakage
XCMV vbg_mid avss cap_cmim w=5.8u l=5.8u ; 50 fF

* Observe vptat, middle node at vbgf while open
XMNP1 vptat ptat_on ptat_mid avss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; small, a 1 GOhm meter needs no low Ron
XMPP1 vptat ptat_off ptat_mid avdd sg13_hv_pmos w=0.5u l=0.4u ng=1 ; small, a 1 GOhm meter needs no low Ron
XMNP2 ptat_mid ptat_on atest avss sg13_hv_nmos w=0.5u l=1u ng=1 ; long to cut leakage to a grounded atest
XMPP2 ptat_mid ptat_off atest avdd sg13_hv_pmos w=0.5u l=0.4u ng=1 ; small, a 1 GOhm meter needs no low Ron
XMNP3 ptat_mid ptat_off vbgf avss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; holds only leakage
XCMP ptat_mid avss cap_cmim w=5.8u l=5.8u ; 50 fF

* Observe vout. The buffer drives vout, so this middle node goes to avss and its leakage stays off vbgf.
XMNO1 vout vout_on vout_mid avss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; small, a 1 GOhm meter needs no low Ron
XMPO1 vout vout_off vout_mid avdd sg13_hv_pmos w=0.5u l=0.4u ng=1 ; small, a 1 GOhm meter needs no low Ron
XMNO2 vout_mid vout_on atest avss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; small, a 1 GOhm meter needs no low Ron
XMPO2 vout_mid vout_off atest avdd sg13_hv_pmos w=0.5u l=0.4u ng=1 ; small, a 1 GOhm meter needs no low Ron
XMNO3 vout_mid vout_off avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; holds only leakage
XCMO vout_mid avss cap_cmim w=5.8u l=5.8u ; 50 fF
.ends test_mux
