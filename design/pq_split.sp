* ------------------------------------------------------------------------------
* pq_split.sp   interstage transformer, driver to four output pairs
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------ one unit
* A centre-tapped primary and a centre-tapped secondary. Each winding is two
* coupled halves, and every pair of the four halves has its coupling given, so
* the inductance matrix is positive definite (smallest eigenvalue of the
* normalised matrix 0.325). Whole-winding coupling is
* (k1 + k2) / (1 + kh) = 0.75. The series resistors set Q 10 at f0.
*
* The turns ratio is near 1, not a step-up. The degenerated output gates load
* each secondary with about 470 ohms differential at full drive, so a 1:2 ratio
* would present about 25 ohms to the driver. With lp = 8n and ls = 7n the
* driver's drains swing to within 25 mV of VSS at full drive, and the output
* gates get the swing that Psat at the slow corner needs. The primary keeps
* enough loss at 0.5 GHz for the driver's mu. Tuning is 0.055 pF across each
* primary, and the windings' own capacitance and the driver's drain clamps in
* pq_top supply the rest. The small-signal peak sits below the band, at
* 2.26 GHz at typ: the secondary resonates there with the output gates'
* capacitance. A smaller ls raises it but lowers the step-up that the gates
* need at full drive: ls 5.5n with lp 6.3n centres it and gives 12.47 dBm
* at slow, with the driver past its rating at fast (psat runs on the
* extracted core, failure note 7.11). Without the clamps,
* 0.014 pF of tuning in place of 0.086 pF gave 14.95 dBm and 28.7 % at typ
* against 15.07 dBm and 30.4 %.
* Tap decoupling is 3.8 pF at each secondary.
.subckt pq_split_unit DP DN VD GP GN VG VSS
+ lp=8n ls=7n kh=0.5 k1=0.65 k2=0.475 q=10 f0=2.44e9
+ cpw=6u cpl=6u cgw=50u cgl=50u

LPA   DP  pa  {lp/(2*(1+kh))}
RPA   pa  VD  {3.14159265*f0*lp/q}
LPB   VD  pb  {lp/(2*(1+kh))}
RPB   pb  DN  {3.14159265*f0*lp/q}
LSA   GP  sa  {ls/(2*(1+kh))}
RSA   sa  VG  {3.14159265*f0*ls/q}
LSB   VG  sb  {ls/(2*(1+kh))}
RSB   sb  GN  {3.14159265*f0*ls/q}

KPP   LPA LPB {kh}
KSS   LSA LSB {kh}
KPS1  LPA LSA {k1}
KPS2  LPB LSB {k1}
KPS3  LPA LSB {k2}
KPS4  LPB LSA {k2}

* ------------------------------------------------------------------ winding capacitance
* Estimates from the outline, not extracted. The windings are interleaved
* octagons of four turns each on TopMetal2, 360 um across with 2.1 um gaps,
* the primary outermost with 6 um tracks and the secondary with 8 um tracks.
* The modified Wheeler expression gives 7.88 nH and 7.11 nH (current sheet
* 7.84 and 7.08 nH). To substrate, 3.23 aF/um2 over each winding's tracks and
* half of the gaps beside them, and 41.8 aF/um along the outer or inner edge:
*
*   winding    area               edge              total
*   primary    30890 um2 100 fF   1193 um  50 fF    150 fF
*   secondary  36890 um2 119 fF    724 um  30 fF    149 fF
*
* Between the windings, seven gaps of 2.1 um along 6740 um in all, at 64 aF/um
* (sidewall term of 3 um TopMetal2 in oxide, 52 aF/um, with the Sakurai and
* Tamaru fringe), give 429 fF. The taps are at AC ground, and the voltage
* along each half falls linearly to its tap, so a third of a half's
* capacitance at its end stores the same energy as the distributed
* capacitance. The rest is placed at the tap.
CPE1  DP  VSS 25f
CPE2  DN  VSS 25f
CPT   VD  VSS 100f
CSE1  GP  VSS 25f
CSE2  GN  VSS 25f
CST   VG  VSS 100f
CPS1  DP  GP  71f
CPS2  DN  GN  71f
CPST  VD  VG  286f

* ------------------------------------------------------------------ tuning and taps
XCP   DP  DN  cap_cmim w={cpw} l={cpl}
XCG   VG  VSS cap_cmim w={cgw} l={cgl}
.ends pq_split_unit

* ------------------------------------------------------------------ four units
* The primaries share the drive in parallel. GnP is in phase with DP. Units
* 2 and 4 take their tap from VG_OFF, which pq_bias holds at VSS in half
* mode while VG keeps biasing units 1 and 3. VG_OFF's decoupling is XT2's
* and XT4's own XCG, 7.6 pF in all.
.subckt pq_split DP DN VD G1P G1N G2P G2N G3P G3N G4P G4N VG VG_OFF VSS

XT1   DP DN VD G1P G1N VG     VSS pq_split_unit
XT2   DP DN VD G2P G2N VG_OFF VSS pq_split_unit
XT3   DP DN VD G3P G3N VG     VSS pq_split_unit
XT4   DP DN VD G4P G4N VG_OFF VSS pq_split_unit

* primary tap, 40 pF
XCD   VD VSS cap_cmim w=40u l=40u m=17
.ends pq_split
