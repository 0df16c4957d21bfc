* pewter-quad vreg: loop gain of the driver feed regulator
* ------------------------------------------------------------------------------
* vreg.sp   loop gain of pq_vreg, idle and full-drive load
* ------------------------------------------------------------------------------

* ------------------------------------------------------------ supply and bias
Vsupply supply 0 {vdd}
Lsupply supply supply_r 1n
Rsupply supply_r vdd 0.2

* IREF comes from a supply of its own, not from VDD
Iref 0 iref dc 50u
Riref iref 0 1Meg

* enables held at their settled levels, FAST low
Vbias_en  bias_en_s 0 {vdd}
Vdrv_en   drv_en_s  0 {vdd}
Vpa_en    pa_en_s   0 {vdd}
Vfast     fast_s    0 0
Rbias_en  bias_en_s bias_en 1k
Rdrv_en   drv_en_s  drv_en  1k
Rpa_en    pa_en_s   pa_en   1k
Rfast     fast_s    fast    1k

* ------------------------------------------------------------ blocks
Xbias vdd 0 iref bias_en drv_en pa_en fast vg_drv vg_out vref ib_vreg drv_on drv_clamp pa_clamp pq_bias
Xvreg vdd 0 vref ib_vreg drv_on fb vout pq_vreg

* loop broken at FB, which is a gate and takes no current
Lbreak vout fb 1
Cinject inject fb 1
Vinject inject 0 dc 0 ac 1

* driver stand-in: pq_split's 40 pF tap capacitor and a DC sink
* The sink fades out below 0.1 V, as a transistor would, so that Newton
* iterations never drive VOUT far below ground.
Xtap vout 0 cap_cmim w=81.65u l=81.65u m=4
Vload load_set 0 dc 5m
Bload vout 0 i = v(load_set) * tanh(v(vout) / 0.05)

* output gate stand-in: 40 pF on VG_OUT
Xvg_out vg_out 0 cap_cmim w=81.65u l=81.65u m=4

.control
set noaskquit

* ------------------------------------------------------------ idle, 5 mA
op
let vout_op = v(vout)
let vref_op = v(vref)
echo "vreg: idle operating point vout $&vout_op V, vref $&vref_op V"
if (vout_op < 0.70) | (vout_op > 0.80) | (vref_op < 0.70) | (vref_op > 0.80)
  echo "vreg: operating point out of range at idle, no figure printed"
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

* ------------------------------------------------------------ full drive, 16 mA
alter Vload dc = 16m
op
let vout_op = v(vout)
let vref_op = v(vref)
echo "vreg: full-drive operating point vout $&vout_op V, vref $&vref_op V"
if (vout_op < 0.70) | (vout_op > 0.80) | (vref_op < 0.70) | (vref_op > 0.80)
  echo "vreg: operating point out of range at full drive, no figure printed"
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
echo "ugf_idle_mhz = $&ugf_idle"
echo "ugf_load_mhz = $&ugf_load"
echo "pm_idle_deg = $pm_idle"
echo "pm_load_deg = $pm_load"
echo "pm_deg = $&pm"
echo "vout_v = $vout_full"
.endc
.end
