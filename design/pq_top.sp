* ------------------------------------------------------------------------------
* pq_top.sp   pewter-quad power amplifier macro
* ------------------------------------------------------------------------------

.subckt pq_top RFIP RFIN RFOUT VDD VSS IREF BIAS_EN DRV_EN PA_EN FAST

* ------------------------------------------------------------------ input match
* Series cap_cmim blocks DC from the pads. The shunt coil across the gates has
* no DC current because both gates sit at VG_DRV.
XCIP   RFIP  INP  cap_cmim w=20u l=20u
XCIN   RFIN  INN  cap_cmim w=20u l=20u
XLIN   INP   INN  pq_coil  l=12.6n

* ------------------------------------------------------------------ bias and feed
XBIAS  VDD VSS IREF BIAS_EN DRV_EN PA_EN FAST VG_DRV VG_OUT VREF IB_VREG
+      DRV_ON DRV_CLAMP PA_CLAMP pq_bias
XVREG  VDD VSS VREF IB_VREG DRV_ON VD_DRV VD_DRV pq_vreg

* ------------------------------------------------------------------ driver
XDRV   INP INN DP DN SP SN VG_DRV DRV_CLAMP VSS pq_drv
XLSP   SP  VSS pq_coil l=0.3n
XLSN   SN  VSS pq_coil l=0.3n

* ------------------------------------------------------------------ interstage
XSPLIT DP DN VD_DRV G1P G1N G2P G2N G3P G3N G4P G4N VG_OUT VSS pq_split

* ------------------------------------------------------------------ output stage
XOUT   G1P G1N G2P G2N G3P G3N G4P G4N PA_CLAMP VDD RFOUT VSS pq_out

* ------------------------------------------------------------------ supply decoupling
* 206 pF
XCDEC  VDD VSS cap_cmim w=70u l=70u m=28
.ends pq_top
