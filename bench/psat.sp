psat: full drive at 2.44 GHz, then every enable dropped with the carrier on
* ------------------------------------------------------------------------------
* psat.sp   saturated output power, PAE, supply current and device stress
* ------------------------------------------------------------------------------

.include $ROOT/design/pq_coil.sp
.include $ROOT/design/pq_split.sp
.include $ROOT/design/pq_comb.sp
.include $ROOT/design/pq_out.sp
.include $ROOT/design/pq_top.sp

.param f0      = 2.44e9
.param pin_dbm = 0
.param amp     = {sqrt(0.2 * 10**(pin_dbm / 10))}
.param t_drop  = {80 / f0}
.param half    = 0

* reltol 1e-3 gave the same Pout, PAE and current as 1e-4 within 0.01 dB
* and 0.05 % in a 60-cycle run, in half the time. KLU gave the same figures
* to the last printed digit at typ in both modes, in less time.
.option reltol=1e-3 klu

* ---------------------------------------------------------------- supply

Vsup  vsup  0      {vdd}
Lsup  vsup  vdd_l  1n
Rsup  vdd_l vdd    0.2
Lvss  vss   0      50p

* ---------------------------------------------------------------- reference

Iref  0     iref   50u
Rref  iref  0      1Meg

* ---------------------------------------------------------------- enables

* Settled levels from t = 0; all drop together with 1 ns edges at t_drop.
Vbias bias_s 0 pwl(0 {vdd} {t_drop} {vdd} {t_drop + 1n} 0)
Vdrv  drv_s  0 pwl(0 {vdd} {t_drop} {vdd} {t_drop + 1n} 0)
Vpa   pa_s   0 pwl(0 {vdd} {t_drop} {vdd} {t_drop + 1n} 0)
Vfast fast_s 0 0
Vhalf half_s 0 pwl(0 {half * vdd} {t_drop} {half * vdd} {t_drop + 1n} 0)
Rbias bias_s bias_en 1k
Rdrv  drv_s  drv_en  1k
Rpa   pa_s   pa_en   1k
Rfast fast_s fast    1k
Rhalf half_s half_en 1k

* ---------------------------------------------------------------- RF

* Two 50 ohm sources in antiphase; amp sets the available power pin_dbm.
Vrfp  rfp_s  0 sin(0 {amp} {f0} 0 0 0)
Vrfn  rfn_s  0 sin(0 {amp} {f0} 0 0 180)
Rrfp  rfp_s  rfip 50
Rrfn  rfn_s  rfin 50
Rload rfout  0    50

Xtop rfip rfin rfout vdd vss iref bias_en drv_en pa_en fast half_en pq_top

.control
set num_threads=1
let f0 = 2.44e9
let period = 1 / f0

* operating point
op
let vdd_op = v(vdd)
let vsup_op = v(vsup)
set vsup_value = "$&vsup_op"
let vd_drv = v(xtop.vd_drv)
let vg_out = v(xtop.vg_out)
let idd_op = -i(vsup) * 1e3
echo "op: vd_drv $&vd_drv V, vg_out $&vg_out V, idd $&idd_op mA"
echo "vd_drv_v = $&vd_drv"
if (vd_drv < 0.6) | (vd_drv > 0.9) | (vg_out < 0.3) | (vg_out > 1.2) | (idd_op < 5) | (idd_op > 150)
  echo "operating point check failed"
  quit 1
end
listing e > devices.txt

* 120 carrier cycles: 60 to settle, 20 measured, the drop at 80, 40 after it
let t_stop = 120 * period
let t_step = period / 100
tran $&t_step $&t_stop 0 $&t_step
write psat.raw

let t_from = 60 * period
let t_to = 80 * period
let wt = 2 * pi * f0 * time
let out_cos = v(rfout) * cos(wt)
let out_sin = v(rfout) * sin(wt)
meas tran out_c integ out_cos from=$&t_from to=$&t_to
meas tran out_s integ out_sin from=$&t_from to=$&t_to
meas tran i_sup avg i(vsup) from=$&t_from to=$&t_to
meas tran drv_p_max max v(xtop.dp) from=$&t_from to=$&t_to
meas tran drv_n_max max v(xtop.dn) from=$&t_from to=$&t_to
meas tran drv_p_min min v(xtop.dp) from=$&t_from to=$&t_to
meas tran drv_n_min min v(xtop.dn) from=$&t_from to=$&t_to
meas tran g2p_max max v(xtop.g2p) from=$&t_from to=$&t_to
meas tran g2n_max max v(xtop.g2n) from=$&t_from to=$&t_to
meas tran g4p_max max v(xtop.g4p) from=$&t_from to=$&t_to
meas tran g4n_max max v(xtop.g4n) from=$&t_from to=$&t_to

let window = t_to - t_from
let a_c = 2 * out_c / window
let a_s = 2 * out_s / window
let p_out = (a_c^2 + a_s^2) / (2 * 50)
let p_in = 1e-3
let idd = -i_sup
let pout_dbm = 10 * log10(p_out / 1e-3)
let pae_pct = 100 * (p_out - p_in) / ($vsup_value * idd)
let idd_ma = idd * 1e3
let drv_peak_v = drv_p_max
if drv_n_max > drv_p_max
  let drv_peak_v = drv_n_max
end
let drv_valley_v = drv_p_min
if drv_n_min < drv_p_min
  let drv_valley_v = drv_n_min
end
echo "pout_dbm = $&pout_dbm"
echo "pae_pct = $&pae_pct"
echo "idd_ma = $&idd_ma"
echo "drv_peak_v = $&drv_peak_v"
echo "drv_valley_v = $&drv_valley_v"
let off_gate_peak_v = max(max(g2p_max, g2n_max), max(g4p_max, g4n_max))
echo "off_gate_peak_v = $&off_gate_peak_v"
.endc
.end
