* ------------------------------------------------------------------------------
* pq_comb.sp   4-way transformer combiner, two series pairs
* ------------------------------------------------------------------------------

* The kit has no transformer model. Each unit drives its own two-winding
* transformer, so the inductance matrix is block diagonal and positive definite.
* The secondaries of units 1 and 2 are stacked from RFOUT to VSS, as are those of
* units 3 and 4, and the two strings share the load.
.subckt pq_comb D1P D1N D2P D2N D3P D3N D4P D4N TUNE TUNE_B VDD RFOUT VSS
X1  D1P D1N VDD RFOUT MID12 VSS pq_comb_section leg=14.8u legl=4.35u
X2  D2P D2N VDD MID12 VSS   VSS pq_comb_section leg=12.4u legl=9.35u
X3  D3P D3N VDD RFOUT MID34 VSS pq_comb_section leg=14.8u legl=4.35u
X4  D4P D4N VDD MID34 VSS   VSS pq_comb_section leg=12.4u legl=9.35u

* ------------------------------------------------------------------ half-power tuning
* TUNE closes a pq_tsw across every primary in half mode. Units 2 and 4 stay
* off, and 4.0 pF across each of their primaries makes its secondary a
* near-short (2.1 pF would cancel the leakage exactly; more loses less in the
* switch and the windings). Units 1 and 3 then see twice their load, and
* 0.73 pF more a drain through XCR retunes them for it. With the switches
* open, each drain sees the open switch's path and its tuning leg, which
* together hold the full-mode tuning of 0.56 pF a drain:
*
*   per drain       units 1 and 3    units 2 and 4
*   open switch     0.23 pF          0.33 pF
*   tuning leg      0.33 pF          0.23 pF
*
* The devices' and the windings' own capacitance are alike on all four.
* XRD damps the closed retune path above the band, where it held the units'
* mu_dm at 10 GHz in half mode (failure note 8.6). XRR gives the nodes
* between XCR and the switch their DC level.
XS1   R1P R1N TUNE TUNE_B VSS pq_tsw
XRD1P D1P Q1P VSS rppd w=100u l=0.9u m=1 b=0     ; 3 ohm
XCR1P Q1P R1P cap_cmim w=22u l=22u m=1            ; 0.73 pF
XRD1N D1N Q1N VSS rppd w=100u l=0.9u m=1 b=0
XCR1N Q1N R1N cap_cmim w=22u l=22u m=1
XRR1P R1P VSS VSS rppd w=1u l=66u m=1 b=0          ; 20 kohm
XRR1N R1N VSS VSS rppd w=1u l=66u m=1 b=0
XS3   R3P R3N TUNE TUNE_B VSS pq_tsw
XRD3P D3P Q3P VSS rppd w=100u l=0.9u m=1 b=0
XCR3P Q3P R3P cap_cmim w=22u l=22u m=1
XRD3N D3N Q3N VSS rppd w=100u l=0.9u m=1 b=0
XCR3N Q3N R3N cap_cmim w=22u l=22u m=1
XRR3P R3P VSS VSS rppd w=1u l=66u m=1 b=0
XRR3N R3N VSS VSS rppd w=1u l=66u m=1 b=0
XS2   D2P D2N TUNE TUNE_B VSS pq_tsw
XS4   D4P D4N TUNE TUNE_B VSS pq_tsw

* output tuning, 0.43 pF beside the secondaries' own capacitance and the
* trap's 0.45 pF at 2.44 GHz
XCOUT RFOUT VSS cap_cmim w=17u l=17u m=1

* third-harmonic trap
* A series resonance to VSS near 3f0, which shorts RFOUT at the third
* harmonic; the driver clips at both rails at the fast corner, where H3 was
* about -29 dBc. It sits at 7.05 GHz at typ and moves to about 7.4 GHz with
* bcs capacitors at fast, where H3 is largest. At 2.44 GHz it is 0.45 pF.
* The coil is a three-turn octagon on TopMetal2, 10 um tracks, 2.1 um gaps,
* 135 um across: 1.16 nH by the modified Wheeler expression. To substrate,
* 11400 um2 at 3.23 aF/um2 and 668 um of edge at 41.8 aF/um, 65 fF.
XLH3  RFOUT H3T VSS pq_coil l=1.18n csub=65f
XCH3  H3T   VSS cap_cmim w=16.3u l=16.3u m=1      ; 0.40 pF
.ends pq_comb

* ------------------------------------------------------------------ one section

* Primary 4.71 nH with a centre tap, secondary 1.57 nH, k 0.75 and Q 12 at
* 2.44 GHz. The primary is written as two coupled halves. With kh between the
* halves, each half couples to the secondary with ks = k*sqrt((1+kh)/2), which
* gives k between the whole primary and the secondary. The matrix stays positive
* definite while 1 + kh > 2*ks^2.
.subckt pq_comb_section P N TAP S1 S2 VSS leg=19.3u legl=1.37u
.param f0 = 2.44e9
.param q  = 12
.param lp = 4.71n
.param ls = 1.57n
.param k  = 0.75
.param kh = 0.5
.param lh = {lp/(2*(1+kh))}
.param ks = {k*sqrt((1+kh)/2)}
.param rh = {2*3.14159265*f0*lp/(2*q)}
.param rs = {2*3.14159265*f0*ls/q}

* primary halves, P to TAP and TAP to N
RPA P  PA  {rh}
LPA PA TAP {lh}
LPB TAP NB {lh}
RPB NB N   {rh}

* secondary
LS S1 SS {ls}
RS SS S2 {rs}

KPP LPA LPB {kh}
KPA LPA LS  {ks}
KPB LPB LS  {ks}

* ------------------------------------------------------------------ winding capacitance
* Estimates from the outline, not extracted. One interleaved octagon on
* TopMetal2, 580 um across with 2.1 um gaps: a two-turn primary of 12 um
* tracks, outermost and innermost, around a one-turn secondary of 16 um. The
* modified Wheeler expression gives 4.69 nH for the primary (current sheet
* 4.79 nH) and the current sheet 1.56 nH for the single-turn secondary, where
* Wheeler's fit reads low (1.37 nH). To substrate, 3.23 aF/um2 over each
* winding's tracks and half of the gaps beside them, and 41.8 aF/um along the
* outer and inner edges:
*
*   winding    area               edge              total
*   primary    46340 um2 150 fF   3551 um 148 fF    298 fF
*   secondary  32140 um2 104 fF                     104 fF
*
* Between the windings, two gaps of 2.1 um along 3550 um at 69 aF/um (the
* sidewall term, 52 aF/um, with the Sakurai and Tamaru fringe) give 246 fF.
* The primary's tap is at AC ground, so a third of each half's capacitance
* at its end stores the energy of the distributed capacitance, and the rest
* is placed at TAP. Both secondary ends swing, so each gets half of the
* secondary's total, and the coupling is split in quarters over P-S1, N-S2,
* TAP-S1 and TAP-S2.
CPE1 P   VSS 50f
CPE2 N   VSS 50f
CPT  TAP VSS 199f
CSE1 S1  VSS 52f
CSE2 S2  VSS 52f
CPS1 P   S1  61f
CPS2 N   S2  61f
CPS3 TAP S1  61f
CPS4 TAP S2  61f

* ------------------------------------------------------------------ tuning and damping
* primary tuning, 0.28 pF across the drains beside the windings' own
* Two legs meet at CM, which sees 49 ohm to VSS. Each leg and the open
* tuning switch's path at its drain make 0.56 pF (pq_comb's table), so leg
* is 0.33 pF on units 1 and 3 and 0.23 pF on units 2 and 4. The legs tune
* the drains in series, and in common mode the drains see the 49 ohm. Without
* it the common mode of the drains is nearly lossless at 10 GHz, and the
* output units' mu_cm fell to 0.96 at the fast corner on the finger-by-finger
* extraction. The 8.5 ohm in each leg damps the differential mode above the
* band, where it holds mu_dm at 10 GHz against the windings' lossless
* capacitance. With XCOUT the legs give a drain pair 136 ohm in parallel at
* 2.44 GHz in the upper unit of a string and 150 ohm in the lower one (143 ohm
* each before the windings were counted), and the combiner alone -4.0 mS of
* susceptance there (-3.0 mS before). The drain resonance moves up a little,
* which keeps the gain at the slow corner. A higher one gains more there but
* lets H3 at Psat rise, because the drains then carry less capacitance at
* 7.32 GHz.
XCTP P   PC  cap_cmim w={leg} l={leg} m=1
XRTP PC  CM  VSS rppd w=50u l={legl} m=1 b=0
XCTN N   NC  cap_cmim w={leg} l={leg} m=1
XRTN NC  CM  VSS rppd w=50u l={legl} m=1 b=0
XRCM CM  VSS VSS rppd w=10u l=1.6u m=1 b=0         ; 49 ohm, common-mode damping
.ends pq_comb_section
