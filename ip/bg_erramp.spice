* bg_erramp: two-stage Miller amplifier, folded PMOS-input first stage, PMOS common-source second stage
* inp to out is non-inverting. out (vg) is driven from AVDD by XMS, so above the dominant pole it
* follows AVDD ripple through the Miller capacitor. Its noise reaches VOUT times (1 + R2/R1) * 1.154,
* about 9.0, so the input pair, the folding sinks and the loads are large and long.
.subckt bg_erramp avdd avss inp inn out ibias

* bias: ibias (2 uA PTAT from bg_core) through two stacked NMOS diodes
XMBC ibias ibias vbn avss sg13_hv_nmos w=4u l=1u  ; upper diode, its VGS lifts the cascode gate above vbn
XMBN vbn vbn sbn avss sg13_hv_nmos w=4u l=20u     ; mirror reference, 2 uA; long L as the folding sinks
XRBN sbn avss avss rppd w=0.5u l=96u              ; 50 kOhm, 0.1 V like the sinks' degeneration
XMBS vbp vbn sbs avss sg13_hv_nmos w=2u l=20u     ; 1 uA into the PMOS bias diode
XRBS sbs avss avss rppd w=0.5u l=192u             ; 100 kOhm, 0.1 V
XMBP vbp vbp avdd avdd sg13_hv_pmos w=2u l=8u     ; PMOS reference at the tail's current density

* input pair, PMOS, weak inversion
XMT tail vbp avdd avdd sg13_hv_pmos w=4u l=8u     ; 2 uA tail, twice the reference
XMI1 f1 inn tail avdd sg13_hv_pmos w=40u l=10u ng=2 ; 400 um2 per device: offset sigma under 0.3 mV, low flicker noise
XMI2 f2 inp tail avdd sg13_hv_pmos w=40u l=10u ng=2 ; same as XMI1

* folding sinks and NMOS cascodes, 0.5 uA left in each cascode branch
XMN1 f1 vbn s1 avss sg13_hv_nmos w=3u l=20u       ; 1.5 uA sink; strong inversion and 60 um2 keep its noise below the pair's
XRS1 s1 avss avss rppd w=0.5u l=128u              ; 67 kOhm, 0.1 V: the sinks' VT mismatch set most of the offset
XMN2 f2 vbn s2 avss sg13_hv_nmos w=3u l=20u       ; same as XMN1
XRS2 s2 avss avss rppd w=0.5u l=128u              ; same as XRS1
XMC1 o1 ibias f1 avss sg13_hv_nmos w=2u l=1u      ; cascode, short L keeps f1 low for the input pair
XMC2 o2 ibias f2 avss sg13_hv_nmos w=2u l=1u      ; same as XMC1

* PMOS mirror load, AVDD-referenced first-stage output o2
XMP1 o1 o1 avdd avdd sg13_hv_pmos w=2u l=24u      ; 0.5 uA diode, long for low gm and flicker noise
XMP2 o2 o1 avdd avdd sg13_hv_pmos w=2u l=24u      ; same as XMP1

* second stage
XMS out o2 avdd avdd sg13_hv_pmos w=8u l=8u       ; 2 uA into XRL; its gm sets the second pole at the core's gates
XRL out avss avss rhigh w=0.5u l=315u             ; 930 kOhm load, 2 uA at vg = 1.86 V; a resistor, not a mirror of
*                                                   ibias, because ibias falls as vg rises and a mirrored sink
*                                                   closed a local positive loop that cost 37 degrees of margin

* Miller compensation with nulling resistor
XCC o2 cz cap_cmim w=14u l=14u                    ; 0.3 pF: crossover near 500 kHz, loop gain at 10 kHz for vbg PSRR
XRZ cz out avss rppd w=0.5u l=150u                ; 78 kOhm, above 1/gm of XMS: the zero goes to the left half plane
.ends bg_erramp
