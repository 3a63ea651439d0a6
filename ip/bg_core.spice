* bg_core: bipolar core, cascoded PMOS mirrors on vg, PTAT bias outputs and the 2 us output filter
* vbg = VBE3 + (R2 + Rtrim)/R1 * VT*ln(8). R2/R1 = 6.82 at code 16 puts the core near the level
* at which the whole macro's output is flat, about 1.043 V. Every mirror unit is 4u/8u at 4 uA.
.subckt bg_core avdd avss vg va vb vbg vbgf vptat trim_hi trim_lo ib_ea ib_buf

* mirror and cascode per branch
XMP1 pa vg avdd avdd sg13_hv_pmos w=4u l=8u    ; 4 uA unit; long L for mirror match and ro
XMC1 va vcp pa avdd sg13_hv_pmos w=4u l=2u     ; cascode holds the unit's drain so AVDD ripple stays off va
XMP2 pb vg avdd avdd sg13_hv_pmos w=4u l=8u    ; same unit as XMP1 so va and vb carry equal currents
XMC2 vb vcp pb avdd sg13_hv_pmos w=4u l=2u     ; same cascode as XMC1
XMP3 pc vg avdd avdd sg13_hv_pmos w=4u l=8u    ; same unit, drives the output branch
XMC3 vbg vcp pc avdd sg13_hv_pmos w=4u l=2u    ; cascode keeps vbg's supply rejection
XMP4 pd vg avdd avdd sg13_hv_pmos w=2u l=8u    ; half unit, 2 uA for vptat
XMC4 vptat vcp pd avdd sg13_hv_pmos w=2u l=2u  ; half cascode
XMP5 pe vg avdd avdd sg13_hv_pmos w=2u l=8u    ; half unit, 2 uA PTAT bias for bg_erramp
XMC5 ib_ea vcp pe avdd sg13_hv_pmos w=2u l=2u  ; half cascode
XMP6 pf vg avdd avdd sg13_hv_pmos w=4u l=8u    ; one unit, 4 uA PTAT bias for ref_buffer
XMC6 ib_buf vcp pf avdd sg13_hv_pmos w=4u l=2u ; cascode, so ref_buffer's bias does not move with AVDD

* cascode gate: 2 uA pulled from a weak PMOS diode, vcp = AVDD - VGS of a W/L 1/16 device
XMPB nbias vg avdd avdd sg13_hv_pmos w=2u l=8u ; half unit sets the bias current
XMNB nbias nbias avss avss sg13_hv_nmos w=2u l=4u ; diode for the bias sink
XMNS vcp nbias avss avss sg13_hv_nmos w=2u l=4u   ; sinks the same 2 uA from vcp
XMCD vcp vcp avdd avdd sg13_hv_pmos w=1u l=16u    ; W/L 1/16 drops twice the unit's overdrive, room for the cascodes

* bipolars, diode-connected; self-heating off: 3 uW in 11 kK/W is 0.03 K, and the
* thermal node stalls the start-up runs at zero current. The kit gives every instance an area
* error of 10 % sigma whatever its size, so each side is made of many instances: with 1 and 8
* the untrimmed VOUT had a sigma of 18 mV from the bipolars alone.
XQ1a va va avss avss npn13G2 Nx=1 selft=0       ; 4 units: each instance draws its own 10 % area error
XQ1b va va avss avss npn13G2 Nx=1 selft=0       ; 4 units: each instance draws its own 10 % area error
XQ1c va va avss avss npn13G2 Nx=1 selft=0       ; 4 units: each instance draws its own 10 % area error
XQ1d va va avss avss npn13G2 Nx=1 selft=0       ; 4 units: each instance draws its own 10 % area error
XR1 vb vr1 avss rppd w=2u l=103u               ; 13.4 kOhm sets 4 uA from VT*ln(8)
XQ2_01 vr1 vr1 avss avss npn13G2 Nx=1 selft=0 ; 32 units, ratio 8, around XQ1 in a 6x6 array
XQ2_02 vr1 vr1 avss avss npn13G2 Nx=1 selft=0 ; 32 units, ratio 8, around XQ1 in a 6x6 array
XQ2_03 vr1 vr1 avss avss npn13G2 Nx=1 selft=0 ; 32 units, ratio 8, around XQ1 in a 6x6 array
XQ2_04 vr1 vr1 avss avss npn13G2 Nx=1 selft=0 ; 32 units, ratio 8, around XQ1 in a 6x6 array
XQ2_05 vr1 vr1 avss avss npn13G2 Nx=1 selft=0 ; 32 units, ratio 8, around XQ1 in a 6x6 array
XQ2_06 vr1 vr1 avss avss npn13G2 Nx=1 selft=0 ; 32 units, ratio 8, around XQ1 in a 6x6 array
XQ2_07 vr1 vr1 avss avss npn13G2 Nx=1 selft=0 ; 32 units, ratio 8, around XQ1 in a 6x6 array
XQ2_08 vr1 vr1 avss avss npn13G2 Nx=1 selft=0 ; 32 units, ratio 8, around XQ1 in a 6x6 array
XQ2_09 vr1 vr1 avss avss npn13G2 Nx=1 selft=0 ; 32 units, ratio 8, around XQ1 in a 6x6 array
XQ2_10 vr1 vr1 avss avss npn13G2 Nx=1 selft=0 ; 32 units, ratio 8, around XQ1 in a 6x6 array
XQ2_11 vr1 vr1 avss avss npn13G2 Nx=1 selft=0 ; 32 units, ratio 8, around XQ1 in a 6x6 array
XQ2_12 vr1 vr1 avss avss npn13G2 Nx=1 selft=0 ; 32 units, ratio 8, around XQ1 in a 6x6 array
XQ2_13 vr1 vr1 avss avss npn13G2 Nx=1 selft=0 ; 32 units, ratio 8, around XQ1 in a 6x6 array
XQ2_14 vr1 vr1 avss avss npn13G2 Nx=1 selft=0 ; 32 units, ratio 8, around XQ1 in a 6x6 array
XQ2_15 vr1 vr1 avss avss npn13G2 Nx=1 selft=0 ; 32 units, ratio 8, around XQ1 in a 6x6 array
XQ2_16 vr1 vr1 avss avss npn13G2 Nx=1 selft=0 ; 32 units, ratio 8, around XQ1 in a 6x6 array
XQ2_17 vr1 vr1 avss avss npn13G2 Nx=1 selft=0 ; 32 units, ratio 8, around XQ1 in a 6x6 array
XQ2_18 vr1 vr1 avss avss npn13G2 Nx=1 selft=0 ; 32 units, ratio 8, around XQ1 in a 6x6 array
XQ2_19 vr1 vr1 avss avss npn13G2 Nx=1 selft=0 ; 32 units, ratio 8, around XQ1 in a 6x6 array
XQ2_20 vr1 vr1 avss avss npn13G2 Nx=1 selft=0 ; 32 units, ratio 8, around XQ1 in a 6x6 array
XQ2_21 vr1 vr1 avss avss npn13G2 Nx=1 selft=0 ; 32 units, ratio 8, around XQ1 in a 6x6 array
XQ2_22 vr1 vr1 avss avss npn13G2 Nx=1 selft=0 ; 32 units, ratio 8, around XQ1 in a 6x6 array
XQ2_23 vr1 vr1 avss avss npn13G2 Nx=1 selft=0 ; 32 units, ratio 8, around XQ1 in a 6x6 array
XQ2_24 vr1 vr1 avss avss npn13G2 Nx=1 selft=0 ; 32 units, ratio 8, around XQ1 in a 6x6 array
XQ2_25 vr1 vr1 avss avss npn13G2 Nx=1 selft=0 ; 32 units, ratio 8, around XQ1 in a 6x6 array
XQ2_26 vr1 vr1 avss avss npn13G2 Nx=1 selft=0 ; 32 units, ratio 8, around XQ1 in a 6x6 array
XQ2_27 vr1 vr1 avss avss npn13G2 Nx=1 selft=0 ; 32 units, ratio 8, around XQ1 in a 6x6 array
XQ2_28 vr1 vr1 avss avss npn13G2 Nx=1 selft=0 ; 32 units, ratio 8, around XQ1 in a 6x6 array
XQ2_29 vr1 vr1 avss avss npn13G2 Nx=1 selft=0 ; 32 units, ratio 8, around XQ1 in a 6x6 array
XQ2_30 vr1 vr1 avss avss npn13G2 Nx=1 selft=0 ; 32 units, ratio 8, around XQ1 in a 6x6 array
XQ2_31 vr1 vr1 avss avss npn13G2 Nx=1 selft=0 ; 32 units, ratio 8, around XQ1 in a 6x6 array
XQ2_32 vr1 vr1 avss avss npn13G2 Nx=1 selft=0 ; 32 units, ratio 8, around XQ1 in a 6x6 array
XR2 vbg trim_hi avss rppd w=2u l=614.1u        ; with 15 trim units R2/R1 = 6.82 at code 16, the macro's zero-TC ratio
XQ3a trim_lo trim_lo avss avss npn13G2 Nx=1 selft=0 ; 4 units, the density of XQ1
XQ3b trim_lo trim_lo avss avss npn13G2 Nx=1 selft=0 ; 4 units, the density of XQ1
XQ3c trim_lo trim_lo avss avss npn13G2 Nx=1 selft=0 ; 4 units, the density of XQ1
XQ3d trim_lo trim_lo avss avss npn13G2 Nx=1 selft=0 ; 4 units, the density of XQ1

* PTAT observe node: 2 uA into 16 R1 squares-equivalent, about 0.43 V at 27 C
XRPT vptat avss avss rppd w=1u l=824u          ; rppd like R1, so vptat is pure PTAT

* output filter, 2 us: limits the core's noise bandwidth to about 80 kHz
XRF vbg vbgf avss rhigh w=1u l=141u            ; about 200 kOhm
XCF vbgf avss cap_cmim w=36.5u l=36.5u         ; 2 pF, 10 pF with test_mux's 8 pF hold behind the closed path
.ends bg_core
