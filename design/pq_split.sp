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
* driver's drains swing down to about 60 mV at full drive at every corner, and
* the output gates get the swing that Psat at the slow corner needs. The
* primary keeps enough loss at 0.5 GHz for the driver's mu. Tuning is 0.10 pF
* across each primary, set for the extracted core's gate wiring. It puts the
* small-signal peak near 2.36 GHz, below the band, because the resonance rises
* under drive and Psat at 2.44 GHz needs it there. Tap decoupling is 3.8 pF at
* each secondary.
.subckt pq_split_unit DP DN VD GP GN VG VSS
+ lp=8n ls=7n kh=0.5 k1=0.65 k2=0.475 q=10 f0=2.44e9
+ cpw=8u  cpl=8u  cgw=50u cgl=50u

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

XCP   DP  DN  cap_cmim w={cpw} l={cpl}
XCG   VG  VSS cap_cmim w={cgw} l={cgl}
.ends pq_split_unit

* ------------------------------------------------------------------ four units
* The primaries share the drive in parallel. GnP is in phase with DP.
.subckt pq_split DP DN VD G1P G1N G2P G2N G3P G3N G4P G4N VG VSS

XT1   DP DN VD G1P G1N VG VSS pq_split_unit
XT2   DP DN VD G2P G2N VG VSS pq_split_unit
XT3   DP DN VD G3P G3N VG VSS pq_split_unit
XT4   DP DN VD G4P G4N VG VSS pq_split_unit

* primary tap, 40 pF
XCD   VD VSS cap_cmim w=40u l=40u m=17
.ends pq_split
