* ref_buffer: super class-AB reference buffer, non-inverting gain 1.154 set by an rppd divider
* Class-AB input pair of cross-coupled cascoded flipped-voltage followers (CFVF). Each follower's
* input device reaches its high node ha (hb) through a cascode, and a source follower shifts ha
* down onto the sink's gate da (db). The PMOS load at x and the FVF sinks m2a, m2b, which form the
* adaptive tail, are mirrored with factors B = 8 and B/2 into a cascoded output branch whose
* cascode gates follow x and da through Cbat and sit at vcp and vcn through R_large. The divider
* runs from fb (joined to out at the macro, so that a loop probe has a place there) to tap and
* avss. A PMOS input pair, switched on only by force_hv, carries the force-mode range.
.subckt ref_buffer avdd avss inp out fb ibias force_hv

* bias from the core: ibias is 4 uA PTAT
XMNB ibias ibias avss avss sg13_hv_nmos w=4u l=4u    ; reference diode, 4 uA
XMNP vbp ibias avss avss sg13_hv_nmos w=2u l=4u      ; 2 uA into the PMOS reference
XMPB vbp vbp avdd avdd sg13_hv_pmos w=2u l=4u        ; PMOS reference, 2 uA
XMPC vcni ibg avdd avdd sg13_hv_pmos w=2u l=4u       ; 2 uA for the cascode gate stack, off in force mode
XMDC1 vcni vcni vcnm avss sg13_hv_nmos w=8u l=0.5u   ; replica of XMC1A and XMC3A at their 2 uA
XMDC2 vcnm vcnm avss avss sg13_hv_nmos w=4u l=4u     ; replica of XM2A at half its current, so ca and c3a sit at VGS2
XMPN vcn vbp avdd avdd sg13_hv_pmos w=1u l=4u        ; 1 uA for the output NMOS cascode gate
XMDN vcn vcn avss avss sg13_hv_nmos w=1u l=10u       ; weak diode, vcn about 1.1 V: XMNO's drain near XM2A's
XMNN vcp ibias avss avss sg13_hv_nmos w=1u l=4u      ; 1 uA for the output PMOS cascode gate
XMDP vcp vcp avdd avdd sg13_hv_pmos w=1u l=40u       ; weak diode, vcp 2.1 to 2.8 V below AVDD: XMPO keeps about 1.2 V of drain room

* cascoded flipped-voltage follower a (inp) and b (tap), 2 uA each from PMOS sources
XMIA ha ibg avdd avdd sg13_hv_pmos w=2u l=4u         ; Ib of follower a, equal to the reference
XMIB hb ibg avdd avdd sg13_hv_pmos w=2u l=4u         ; Ib of follower b
XMIS ibg force_hv vbp avdd sg13_hv_pmos w=2u l=0.4u  ; passes vbp to the Ib gates in normal mode
XMIU ibg fbar avdd avdd sg13_hv_pmos w=2u l=0.4u     ; force mode: Ib off, so the followers leave the output to the force pair
XMCU vcni force_hv avss avss sg13_hv_nmos w=1u l=0.45u ; force mode: cascodes off, no class-AB current into x
XMDUA da force_hv avss avss sg13_hv_nmos w=1u l=0.45u ; force mode: holds XMNO and XM2A off
XMDUB db force_hv avss avss sg13_hv_nmos w=1u l=0.45u ; same for XM2B
XMHUA ha force_hv avss avss sg13_hv_nmos w=1u l=0.45u ; force mode: level shift off, so it does not fight XMDUA
XMHUB hb force_hv avss avss sg13_hv_nmos w=1u l=0.45u ; same for XMLB
XMC1A ha vcni ca avss sg13_hv_nmos w=8u l=0.5u       ; input cascode, equal to XMC3A: holds ca at VGS2, where c3a is
XMC1B hb vcni cb avss sg13_hv_nmos w=8u l=0.5u       ; same as XMC1A
XM1A ca inp sa avss sg13_hv_nmos w=20u l=2u          ; input follower, 40 um2 for offset, weak inversion
XM1B cb tap sb avss sg13_hv_nmos w=20u l=2u          ; same as XM1A
XM2A sa da avss avss sg13_hv_nmos w=8u l=4u ng=2     ; follower sink and adaptive tail: carries Ib + i3b; wide for a small VDSAT, which sets the lower window edge VGS1 + VDSAT2; XMNO's 4 um unit
XM2B sb db avss avss sg13_hv_nmos w=8u l=4u ng=2     ; same as XM2A, carries Ib + i3a

* Level shift: ha sits VGSL (0.76 to 0.95 V) above da, which gives the cascode its room. XCLSA
* ties ha to da above the follower's pole gm/C(da), so the follower's own loop keeps da as its
* one dominant node; without it the loop peaks by about 8 dB.
XMLA avdd ha da avss sg13_hv_nmos w=4u l=1u          ; level-shift follower, moderate inversion: gm about 32 uS at 2 uA
XMLB avdd hb db avss sg13_hv_nmos w=4u l=1u          ; same as XMLA
XMLSA da ibias avss avss sg13_hv_nmos w=2u l=4u      ; its sink, half of XMNB: 2 uA PTAT
XMLSB db ibias avss avss sg13_hv_nmos w=2u l=4u      ; same as XMLSA
XCLSA ha da cap_cmim w=31.6u l=31.6u                 ; 1.5 pF: the loop peaks under 0.5 dB, and the buffer keeps 63 degrees at fast
XCLSB hb db cap_cmim w=31.6u l=31.6u                 ; same as XCLSA

* cross-coupled class-AB pair: gate on one input, source on the other follower's node
XM3A c3a inp sb avss sg13_hv_nmos w=20u l=2u         ; same as XM1A, so i3a = Ib at balance
XM3B c3b tap sa avss sg13_hv_nmos w=20u l=2u         ; same as XM1A
XMC3A x vcni c3a avss sg13_hv_nmos w=8u l=0.5u       ; cascode, holds XM3A's drain at ca, where XM1A's drain is
XMC3B y vcni c3b avss sg13_hv_nmos w=8u l=0.5u       ; same as XMC3A
XMPX x x avdd avdd sg13_hv_pmos w=8u l=1u ng=2       ; adaptive load: diode carrying i3a, and 40 uA in force mode; XMPO's 4 um unit
XMPY y y avdd avdd sg13_hv_pmos w=8u l=1u ng=2       ; same as XMPX, so both pairs see equal drains

* output branch: B = 8 from x, B/2 = 4 from da (which carries Ib + i3b, twice i3b at rest)
XMPO po x avdd avdd sg13_hv_pmos w=64u l=1u ng=16    ; 8 times XMPX, 16 uA at rest, 320 uA in force mode; XMPX and XMPY drawn inside its fingers
XMCPO out vcp0 po avdd sg13_hv_pmos w=64u l=0.5u ng=8 ; output cascode for gain; wide, so XMPO keeps its drain room in force mode
XMCNO out vcn0 no avss sg13_hv_nmos w=16u l=0.5u ng=2 ; output cascode for gain
XMNO no da avss avss sg13_hv_nmos w=32u l=4u ng=8    ; 4 times XM2A, 16 uA at rest; XM2A and XM2B drawn inside its fingers

* Dynamic cascode gates: follow x and da above 1/(R_large*Cbat), sit at vcp and vcn below. The
* charge that R_large passes during each kick returns through Cbat between the kicks and pulls
* on x and da, about the kick's swing times its duty over R_large (5 nA at 1 MOhm), which held
* VOUT high over a kick train. Hence 4 MOhm, with Cbat sized for an 8 us pole.
XRLP vcp vcp0 avss rhigh w=0.5u l=1352u              ; R_large 4 MOhm
XCBP x vcp0 cap_cmim w=36.5u l=36.5u                 ; Cbat 2 pF, pole 20 kHz, settled well before the first kick
XRLN vcn vcn0 avss rhigh w=0.5u l=1352u              ; R_large 4 MOhm
XCBN da vcn0 cap_cmim w=36.5u l=36.5u                ; Cbat 2 pF

* gain divider, 2.1 uA, in 30 equal rppd units of 19.3 kOhm so that the layout can interleave them.
* The gain 1 + 4/26 = 1.1538 maps the core's zero-TC level at code 16 (1.043 V less the loop's
* static error, tap 4.2 mV below inp at 27 C) onto 1.200 V, so that the trim stays near mid code.
XRUP1 fb up1 avss rppd w=0.5u l=37.5u          ; R_up, 4 units
XRUP2 up1 up2 avss rppd w=0.5u l=37.5u          ; R_up unit
XRUP3 up2 up3 avss rppd w=0.5u l=37.5u          ; R_up unit
XRUP4 up3 tap avss rppd w=0.5u l=37.5u          ; R_up unit
XRLO1 tap lo1 avss rppd w=0.5u l=37.5u         ; R_low, 26 units
XRLO2 lo1 lo2 avss rppd w=0.5u l=37.5u         ; R_low unit
XRLO3 lo2 lo3 avss rppd w=0.5u l=37.5u         ; R_low unit
XRLO4 lo3 lo4 avss rppd w=0.5u l=37.5u         ; R_low unit
XRLO5 lo4 lo5 avss rppd w=0.5u l=37.5u         ; R_low unit
XRLO6 lo5 lo6 avss rppd w=0.5u l=37.5u         ; R_low unit
XRLO7 lo6 lo7 avss rppd w=0.5u l=37.5u         ; R_low unit
XRLO8 lo7 lo8 avss rppd w=0.5u l=37.5u         ; R_low unit
XRLO9 lo8 lo9 avss rppd w=0.5u l=37.5u         ; R_low unit
XRLO10 lo9 lo10 avss rppd w=0.5u l=37.5u         ; R_low unit
XRLO11 lo10 lo11 avss rppd w=0.5u l=37.5u         ; R_low unit
XRLO12 lo11 lo12 avss rppd w=0.5u l=37.5u         ; R_low unit
XRLO13 lo12 lo13 avss rppd w=0.5u l=37.5u         ; R_low unit
XRLO14 lo13 lo14 avss rppd w=0.5u l=37.5u         ; R_low unit
XRLO15 lo14 lo15 avss rppd w=0.5u l=37.5u         ; R_low unit
XRLO16 lo15 lo16 avss rppd w=0.5u l=37.5u         ; R_low unit
XRLO17 lo16 lo17 avss rppd w=0.5u l=37.5u         ; R_low unit
XRLO18 lo17 lo18 avss rppd w=0.5u l=37.5u         ; R_low unit
XRLO19 lo18 lo19 avss rppd w=0.5u l=37.5u         ; R_low unit
XRLO20 lo19 lo20 avss rppd w=0.5u l=37.5u         ; R_low unit
XRLO21 lo20 lo21 avss rppd w=0.5u l=37.5u         ; R_low unit
XRLO22 lo21 lo22 avss rppd w=0.5u l=37.5u         ; R_low unit
XRLO23 lo22 lo23 avss rppd w=0.5u l=37.5u         ; R_low unit
XRLO24 lo23 lo24 avss rppd w=0.5u l=37.5u         ; R_low unit
XRLO25 lo24 lo25 avss rppd w=0.5u l=37.5u         ; R_low unit
XRLO26 lo25 avss avss rppd w=0.5u l=37.5u         ; R_low unit
XCUP fb tap cap_cmim w=51.6u l=51.6u                 ; 4 pF: divider pole and zero near 0.5 MHz, flat at crossover
XCLO tap avss cap_cmim w=14u l=14u                   ; 0.29 pF: with the input gates and the tap's 109 fF of extracted wire, 4/26 of XCUP, so the ratio holds to the crossover

* force pair, PMOS, on only while force_hv is high. Tail 160 uA, output mirrors 4 times each side:
* 12 V/us at slow between 0.8 and 1.6 V (10 to 90 percent); mirrors of 8 cost the phase margin.
XMFIP fbar force_hv avdd avdd sg13_hv_pmos w=1u l=0.4u ; inverter for the tail switch
XMFIN fbar force_hv avss avss sg13_hv_nmos w=1u l=0.45u ; inverter for the tail switch
XMFS tg fbar vbp avdd sg13_hv_pmos w=2u l=0.4u       ; passes vbp to the tail gate in force mode
XMFU tg force_hv avdd avdd sg13_hv_pmos w=2u l=0.4u  ; holds the tail off in normal mode
XMFT ft tg avdd avdd sg13_hv_pmos w=40u l=1u ng=4    ; W/L 80 times XMPB's, 160 uA tail; short L keeps its VDSAT small at 1.6 V in
XMFA fa inp ft ft sg13_hv_pmos w=40u l=1u ng=4      ; bulk on its source: no body effect, so 1.6 V in leaves the tail room
XMFB ff tap ft ft sg13_hv_pmos w=40u l=1u ng=4      ; same as XMFA
XMFDA fa fa avss avss sg13_hv_nmos w=16u l=4u ng=2 ; diode for XMFA's current; 4 um L so the mirrors ignore drain voltage
XMFO out fa avss avss sg13_hv_nmos w=64u l=4u ng=8 ; sinks 4 times XMFA's current, up to 0.5 mA at slow when inp falls
XMFD ff ff avss avss sg13_hv_nmos w=16u l=4u ng=2  ; diode for XMFB's current
XMFM x ff avss avss sg13_hv_nmos w=8u l=4u         ; half of XMFB's current out of x, times B = 8 at the output: equal to XMFO
.ends ref_buffer
