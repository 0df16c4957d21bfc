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
* Set for the extracted core, whose drain wiring adds about 0.2 pF a drain.
* The 9.7 ohm in series damps the drains above the band, where the tuning is
* otherwise nearly lossless. It holds the output units' mu_dm at 10 GHz at
* the fast corner, and costs about 0.2 dB of Psat at the slow corner.
XCT P  PC cap_cmim w=15.8u l=15.8u m=1
XRCT PC N VSS rppd w=50u l=1.6u m=1 b=0
.ends pq_comb_section
