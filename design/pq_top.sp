* ------------------------------------------------------------------------------
* pq_top.sp   pewter-quad power amplifier macro
* ------------------------------------------------------------------------------

.subckt pq_top RFIP RFIN RFOUT VDD VSS IREF BIAS_EN DRV_EN PA_EN FAST HALF_EN

* ------------------------------------------------------------------ input match
* Series cap_cmim blocks DC from the pads. The shunt coil across the gates is
* centre-tapped, and its tap returns to VG_DRV through 100 ohms, which damps
* the common mode and leaves the differential mode alone.
XCIP   RFIP  INP  cap_cmim w=18u l=18u
XCIN   RFIN  INN  cap_cmim w=18u l=18u
XLINP  INP   LMID VSS pq_coil  l=5.5n
XLINN  LMID  INN  VSS pq_coil  l=5.5n
XRCM   LMID  VG_DRV VSS rppd w=4u l=1.27u

* ------------------------------------------------------------------ bias and feed
XBIAS  VDD VSS IREF BIAS_EN DRV_EN PA_EN FAST HALF_EN VG_DRV VG_OUT VG_OFF
+      VREF IB_VREG DRV_ON DRV_CLAMP PA_CLAMP TUNE TUNE_B pq_bias
XVREG  VDD VSS VREF IB_VREG DRV_ON VD_DRV VD_DRV pq_vreg

* ------------------------------------------------------------------ driver
XDRV   INP INN DP DN SP SN VG_DRV DRV_CLAMP VSS pq_drv
XLSP   SP  VSS VSS pq_coil l=0.3n
XLSN   SN  VSS VSS pq_coil l=0.3n

* ------------------------------------------------------------------ drain clamps
* An overdriven drain swings about the tap to about twice its voltage, and
* further into a mismatched antenna. Each PMOS starts to conduct about 0.42 V
* above the tap and returns the current to VSS. The gates take the tap
* through a 5 ns filter, so that the tap's own dip and overshoot when the
* carrier starts do not move the clamp level. Each well is tied to its drain
* net, which is the source whenever the clamp conducts.
XRCL   VD_DRV VCL VSS rppd w=1u l=7.4u
XCCL   VCL VSS cap_cmim w=30u l=30u m=2
XMCP   VSS VCL DP DP sg13_lv_pmos w=300u l=0.13u ng=60
XMCN   VSS VCL DN DN sg13_lv_pmos w=300u l=0.13u ng=60

* ------------------------------------------------------------------ interstage
XSPLIT DP DN VD_DRV G1P G1N G2P G2N G3P G3N G4P G4N VG_OUT VG_OFF VSS pq_split

* ------------------------------------------------------------------ output stage
XOUT   G1P G1N G2P G2N G3P G3N G4P G4N PA_CLAMP TUNE TUNE_B VDD RFOUT VSS pq_out

* ------------------------------------------------------------------ wire loads
* Estimated wire capacitance to VSS, not extracted: pad runs of 150 um, gate
* runs of 50 um and drain runs of 100 um to the interstage.
CW_RFIP RFIP VSS 30f
CW_RFIN RFIN VSS 30f
CW_INP  INP  VSS 10f
CW_INN  INN  VSS 10f
CW_DP   DP   VSS 20f
CW_DN   DN   VSS 20f

* ------------------------------------------------------------------ supply decoupling
* 206 pF
XCDEC  VDD VSS cap_cmim w=70u l=70u m=28
.ends pq_top
