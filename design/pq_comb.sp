* ------------------------------------------------------------------------------
* pq_comb.sp   4-way transformer combiner, two series pairs
* ------------------------------------------------------------------------------

* The kit has no transformer model. Each unit drives its own two-winding
* transformer, so the inductance matrix is block diagonal and positive definite.
* The secondaries of units 1 and 2 are stacked from RFOUT to VSS, as are those of
* units 3 and 4, and the two strings share the load.
.subckt pq_comb D1P D1N D2P D2N D3P D3N D4P D4N VDD RFOUT VSS
X1  D1P D1N VDD RFOUT MID12 VSS pq_comb_section
X2  D2P D2N VDD MID12 VSS   VSS pq_comb_section
X3  D3P D3N VDD RFOUT MID34 VSS pq_comb_section
X4  D4P D4N VDD MID34 VSS   VSS pq_comb_section

* output tuning, 1.73 pF
XCOUT RFOUT VSS cap_cmim w=33.9u l=33.9u m=1
.ends pq_comb

* ------------------------------------------------------------------ one section

* Primary 4.71 nH with a centre tap, secondary 1.57 nH, k 0.75 and Q 12 at
* 2.44 GHz. The primary is written as two coupled halves. With kh between the
* halves, each half couples to the secondary with ks = k*sqrt((1+kh)/2), which
* gives k between the whole primary and the secondary. The matrix stays positive
* definite while 1 + kh > 2*ks^2.
.subckt pq_comb_section P N TAP S1 S2 VSS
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

* primary tuning, 0.38 pF across the drains
* Two legs of 0.76 pF meet at CM, which sees 49 ohm to VSS. The legs tune
* the drains in series, and in common mode the drains see the 49 ohm. Without
* it the common mode of the drains is nearly lossless at 10 GHz, and the
* output units' mu_cm fell to 0.96 at the fast corner on the finger-by-finger
* extraction. The 4.8 ohm in each leg damps the differential mode above the
* band, where it holds mu_dm at 10 GHz. Together they cost about 0.3 dB of
* Psat at the slow corner.
XCTP P   PC  cap_cmim w=22.4u l=22.4u m=1          ; 0.76 pF, half the tuning each
XRTP PC  CM  VSS rppd w=50u l=0.66u m=1 b=0        ; 4.8 ohm
XCTN N   NC  cap_cmim w=22.4u l=22.4u m=1
XRTN NC  CM  VSS rppd w=50u l=0.66u m=1 b=0
XRCM CM  VSS VSS rppd w=10u l=1.6u m=1 b=0         ; 49 ohm, common-mode damping
.ends pq_comb_section
