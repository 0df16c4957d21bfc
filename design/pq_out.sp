* ------------------------------------------------------------------------------
* pq_out.sp   output stage: core, degeneration coils, combiner
* ------------------------------------------------------------------------------

* lsrc is the degeneration coil at each source, set for mu above 1.05 in both
* modes. degen = 0 ties the sources to VSS, for the mu table without degeneration.
.subckt pq_out G1P G1N G2P G2N G3P G3N G4P G4N CLAMP TUNE TUNE_B VDD RFOUT VSS degen=1 lsrc=0.5n
+ rgate_p=0.95 rgate_n=1.02

* ------------------------------------------------------------------ core and coils

.if (degen == 1)
XCORE C1P C1N C2P C2N C3P C3N C4P C4N
+     D1P D1N D2P D2N D3P D3N D4P D4N
+     S1P S1N S2P S2N S3P S3N S4P S4N CLAMP VSS pq_core

XLS1P S1P VSS VSS pq_coil l={lsrc}
XLS1N S1N VSS VSS pq_coil l={lsrc}
XLS2P S2P VSS VSS pq_coil l={lsrc}
XLS2N S2N VSS VSS pq_coil l={lsrc}
XLS3P S3P VSS VSS pq_coil l={lsrc}
XLS3N S3N VSS VSS pq_coil l={lsrc}
XLS4P S4P VSS VSS pq_coil l={lsrc}
XLS4N S4N VSS VSS pq_coil l={lsrc}

* estimated wire capacitance of the source runs to the coils
CW_S1P S1P VSS 10f
CW_S1N S1N VSS 10f
CW_S2P S2P VSS 10f
CW_S2N S2N VSS 10f
CW_S3P S3P VSS 10f
CW_S3N S3N VSS 10f
CW_S4P S4P VSS 10f
CW_S4N S4N VSS 10f
.else
XCORE C1P C1N C2P C2N C3P C3N C4P C4N
+     D1P D1N D2P D2N D3P D3N D4P D4N
+     VSS VSS VSS VSS VSS VSS VSS VSS CLAMP VSS pq_core
.endif

* ------------------------------------------------------------------ gate wiring

* Extraction is capacitance only, so the gate wiring's resistance is lumped
* here, in series with each gate port, with the estimated capacitance of the
* run to pq_split beside it.
*   inside the core   0.73 ohm (P) and 0.80 ohm (N), from the drawn network's
*                     squares and vias (layout/pq_core.tcl)
*   run to pq_split   estimated as 150 um of TopMetal2, 10 um wide: 15 squares
*                     at 0.0145 ohm/sq, 0.22 ohm
*   run capacitance   1500 um2 at 3.23e-6 pF/um2 and 300 um of edge at
*                     4.18e-5 pF/um (technology LEF), 17 fF to VSS
RG1P G1P C1P {rgate_p}
RG1N G1N C1N {rgate_n}
RG2P G2P C2P {rgate_p}
RG2N G2N C2N {rgate_n}
RG3P G3P C3P {rgate_p}
RG3N G3N C3N {rgate_n}
RG4P G4P C4P {rgate_p}
RG4N G4N C4N {rgate_n}

CW_G1P G1P VSS 17f
CW_G1N G1N VSS 17f
CW_G2P G2P VSS 17f
CW_G2N G2N VSS 17f
CW_G3P G3P VSS 17f
CW_G3N G3N VSS 17f
CW_G4P G4P VSS 17f
CW_G4N G4N VSS 17f

* ------------------------------------------------------------------ combiner

XCOMB D1P D1N D2P D2N D3P D3N D4P D4N TUNE TUNE_B VDD RFOUT VSS pq_comb

* ------------------------------------------------------------------ wire loads

* Estimated wire capacitance to VSS of the drain runs, about 150 um of
* TopMetal1 from the core's edge to each combiner primary, and of RFOUT. The
* gate wiring inside the core comes with its extraction, and the gate runs
* to pq_split are estimated above.
CW_D1P D1P VSS 25f
CW_D1N D1N VSS 25f
CW_D2P D2P VSS 25f
CW_D2N D2N VSS 25f
CW_D3P D3P VSS 25f
CW_D3N D3N VSS 25f
CW_D4P D4P VSS 25f
CW_D4N D4N VSS 25f
CW_RFOUT RFOUT VSS 40f
.ends pq_out
