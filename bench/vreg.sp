* pewter-quad vreg: loop gain of the driver feed regulator
* ------------------------------------------------------------------------------
* vreg.sp   loop gain of pq_vreg, idle and full-drive load
* ------------------------------------------------------------------------------

.include $ROOT/design/pq_coil.sp
.include $ROOT/design/pq_split.sp
.include $ROOT/design/pq_comb.sp
.include $ROOT/design/pq_out.sp

.param half = 0

* ------------------------------------------------------------ supply and bias
Vsupply supply 0 {vdd}
Lsupply supply supply_r 1n
Rsupply supply_r vdd 0.2
Lvss    vss 0 50p

* IREF comes from a supply of its own, not from VDD
Iref 0 iref dc 50u
Riref iref 0 1Meg

* enables held at their settled levels, FAST low
Vbias_en  bias_en_s 0 {vdd}
Vdrv_en   drv_en_s  0 {vdd}
Vpa_en    pa_en_s   0 {vdd}
Vfast     fast_s    0 0
Vhalf     half_s    0 {half * vdd}
Rbias_en  bias_en_s bias_en 1k
Rdrv_en   drv_en_s  drv_en  1k
Rpa_en    pa_en_s   pa_en   1k
Rfast     fast_s    fast    1k
Rhalf     half_s    half_en 1k

* ------------------------------------------------------------ blocks
* The front end is wired as in pq_top, with the regulator's FB brought out
* so that the loop can be broken. The driver behind pq_split and the output
* stage set the real tap load and its quiescent current. RF is off, and the
* input pads see their 50 ohm sources.
Xbias vdd vss iref bias_en drv_en pa_en fast half_en vg_drv vg_out vg_off vref ib_vreg drv_on drv_clamp pa_clamp
+     tune tune_b pq_bias
Xvreg vdd vss vref ib_vreg drv_on fb vout pq_vreg

XCIP   rfip inp  cap_cmim w=18u l=18u
XCIN   rfin inn  cap_cmim w=18u l=18u
XLINP  inp  lmid vss pq_coil l=5.5n
XLINN  lmid inn  vss pq_coil l=5.5n
XRCM   lmid vg_drv vss rppd w=4u l=1.27u
Rrfp   rfip 0 50
Rrfn   rfin 0 50

Xdrv   inp inn dp dn sp sn vg_drv drv_clamp vss pq_drv
XLSP   sp vss vss pq_coil l=0.3n
XLSN   sn vss vss pq_coil l=0.3n

* the probe reads the current that the regulator delivers to the tap
Vprobe vout tap 0
Xsplit dp dn tap g1p g1n g2p g2n g3p g3n g4p g4n vg_out vg_off vss pq_split
Xout   g1p g1n g2p g2n g3p g3n g4p g4n pa_clamp tune tune_b vdd rfout vss pq_out
Rload  rfout 0 50
XCDEC  vdd vss cap_cmim w=70u l=70u m=28

* loop broken at FB, which is a gate and takes no current
Lbreak vout fb 1
Cinject inject fb 1
Vinject inject 0 dc 0 ac 1

* ------------------------------------------------------------ full-drive load
* The driver's mean current at Psat on the psat bench, rounded up, by corner:
* 26.5 mA at fast (1.32 V), 22.5 mA at slow (85 C) and 25 mA at typ and cold.
* The sink adds the difference to the quiescent current at full drive. It
* fades out below 0.1 V, as a transistor would, so that Newton iterations
* never drive the tap far below ground.
Bfull   full_set 0 v = (temper > 50) ? 22.5m : ((vdd > 1.25) ? 26.5m : 25m)
Vextra  extra_set 0 dc 0
Bextra  tap vss i = v(extra_set) * tanh(v(tap) / 0.05)

* ------------------------------------------------------------ reference loop
* The bandgap loop in pq_bias is broken at the mirror gate by two AC runs.
* The first holds mirror_g and reads the core's difference diode_b - diode_a,
* the second holds both diodes and reads the amplifier at mirror_g. The
* capacitors are open at DC and become 1 F only for the run that needs them.
Cgap_g   xbias.mirror_g gap_g 1e-18
Vgap_g   gap_g 0 dc 0 ac 0
Cgap_a   xbias.diode_a  gap_a 1e-18
Vgap_a   gap_a 0 dc 0 ac 0
Cgap_b   xbias.diode_b  gap_b 1e-18
Vgap_b   gap_b 0 dc 0 ac 0

.control
set noaskquit

* ------------------------------------------------------------ idle
op
let vout_op = v(vout)
let vref_op = v(vref)
let idle_ma = i(vprobe) * 1e3
let extra_value = v(full_set) - i(vprobe)
set extra_text = "$&extra_value"
set idle_text = "$&idle_ma"
set vout_idle = "$&vout_op"
echo "vreg: idle operating point vout $&vout_op V, vref $&vref_op V, load $&idle_ma mA"
let tap_idle = abs(vout_op - 0.75)
set tap_idle = "$&tap_idle"
if (vout_op < 0.70) | (vout_op > 0.80) | (vref_op < 0.70) | (vref_op > 0.80)
  echo "tap_error_v = $tap_idle"
  echo "vreg: operating point out of range at idle, no loop figure printed"
  quit
end
ac dec 40 1e3 1e10
let loop = -v(vout)/v(fb)
let loop_mag = abs(loop)
let loop_ph = 180/pi*cph(loop)
meas ac f_idle when loop_mag=1 fall=1
meas ac ph_idle find loop_ph at=f_idle
let pm_idle = 180 + ph_idle
set pm_idle = "$&pm_idle"
set f_idle = "$&f_idle"

* ------------------------------------------------------------ full drive
alter Vextra dc = $extra_text
op
let vout_op = v(vout)
let vref_op = v(vref)
let full_ma = i(vprobe) * 1e3
set full_text = "$&full_ma"
echo "vreg: full-drive operating point vout $&vout_op V, vref $&vref_op V, load $&full_ma mA"
let tap_error = abs(vout_op - 0.75)
if $tap_idle > tap_error
  let tap_error = $tap_idle
end
echo "tap_error_v = $&tap_error"
if (vout_op < 0.70) | (vout_op > 0.80) | (vref_op < 0.70) | (vref_op > 0.80)
  echo "vreg: operating point out of range at full drive, no loop figure printed"
  quit
end
set vout_full = "$&vout_op"
ac dec 40 1e3 1e10
let loop = -v(vout)/v(fb)
let loop_mag = abs(loop)
let loop_ph = 180/pi*cph(loop)
meas ac f_load when loop_mag=1 fall=1
meas ac ph_load find loop_ph at=f_load
let pm_load = 180 + ph_load
set pm_load = "$&pm_load"
set f_load = "$&f_load"

* ------------------------------------------------------------ figures
let pm = $pm_idle
if $pm_load < $pm_idle
  let pm = $pm_load
end
let ugf_idle = $f_idle / 1e6
let ugf_load = $f_load / 1e6
echo "load_idle_ma = $idle_text"
echo "load_full_ma = $full_text"
echo "ugf_idle_mhz = $&ugf_idle"
echo "ugf_load_mhz = $&ugf_load"
echo "pm_idle_deg = $pm_idle"
echo "pm_load_deg = $pm_load"
echo "pm_deg = $&pm"
echo "vout_idle_v = $vout_idle"
echo "vout_v = $vout_full"
.endc

* ------------------------------------------------------------ reference loop
.control
alter Vextra dc = 0
alter @Vgap_g[acmag] = 1
alter Cgap_g c = 1
op
ac dec 40 1e3 1e10
let core = (v(xbias.diode_b) - v(xbias.diode_a)) / v(xbias.mirror_g)
set core_plot = $curplot

alter @Vgap_g[acmag] = 0
alter Cgap_g c = 1e-18
alter @Vgap_a[acmag] = -0.5
alter @Vgap_b[acmag] = 0.5
alter Cgap_a c = 1
alter Cgap_b c = 1
ac dec 40 1e3 1e10
let amp = v(xbias.mirror_g) / (v(xbias.diode_b) - v(xbias.diode_a))
let ref_loop = -{$core_plot}.core * amp
let ref_mag = abs(ref_loop)
let ref_ph = 180/pi*cph(ref_loop)
meas ac ref_f when ref_mag=1 fall=1
meas ac ref_ph_u find ref_ph at=ref_f
let ref_pm = 180 + ref_ph_u
let ref_ugf = ref_f / 1e6
let ref_dc = 20*log10(ref_mag[0])
echo "ref_loop_db = $&ref_dc"
echo "ref_ugf_mhz = $&ref_ugf"
echo "ref_pm_deg = $&ref_pm"
.endc
.end
