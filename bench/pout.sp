pout: input-power sweep at 2.44 GHz in one transient
* ------------------------------------------------------------------------------
* pout.sp   Pout, gain and PAE against available input power
* ------------------------------------------------------------------------------

.include $ROOT/design/pq_coil.sp
.include $ROOT/design/pq_split.sp
.include $ROOT/design/pq_comb.sp
.include $ROOT/design/pq_out.sp
.include $ROOT/design/pq_top.sp

.param f0 = 2.44e9
.param half = 0

* as the psat bench
.option reltol=1e-3

* ---------------------------------------------------------------- supply

Vsup  vsup  0      {vdd}
Lsup  vsup  vdd_l  1n
Rsup  vdd_l vdd    0.2
Lvss  vss   0      50p

* ---------------------------------------------------------------- reference

Iref  0     iref   50u
Rref  iref  0      1Meg

* ---------------------------------------------------------------- enables

Vbias bias_s 0 {vdd}
Vdrv  drv_s  0 {vdd}
Vpa   pa_s   0 {vdd}
Vfast fast_s 0 0
Vhalf half_s 0 {half * vdd}
Rbias bias_s bias_en 1k
Rdrv  drv_s  drv_en  1k
Rpa   pa_s   pa_en   1k
Rfast fast_s fast    1k
Rhalf half_s half_en 1k

* ---------------------------------------------------------------- RF

* Available power -30 dBm for 60 cycles, then up 1 dB every 25 cycles to
* +3 dBm: 910 cycles in all.
Bpin  pin   0 v = -30 + min(33, max(0, floor((time * f0 - 60) / 25)))
Brfp  rfp_s 0 v =  sqrt(0.2 * pow(10, v(pin) / 10)) * sin(2 * pi * f0 * time)
Brfn  rfn_s 0 v = -sqrt(0.2 * pow(10, v(pin) / 10)) * sin(2 * pi * f0 * time)
Rrfp  rfp_s rfip 50
Rrfn  rfn_s rfin 50
Rload rfout 0    50

Xtop rfip rfin rfout vdd vss iref bias_en drv_en pa_en fast half_en pq_top

.control
set num_threads=1
let f0 = 2.44e9
let period = 1 / f0

* operating point
op
let vsup_op = v(vsup)
set vsup_value = "$&vsup_op"
let vd_drv = v(xtop.vd_drv)
let vg_out = v(xtop.vg_out)
let idd_op = -i(vsup) * 1e3
echo "op: vd_drv $&vd_drv V, vg_out $&vg_out V, idd $&idd_op mA"
if (vd_drv < 0.6) | (vd_drv > 0.9) | (vg_out < 0.3) | (vg_out > 1.2) | (idd_op < 5) | (idd_op > 150)
  echo "operating point check failed"
  quit 1
end

let t_stop = 910 * period
let t_step = period / 50
save v(rfout) v(pin) vsup#branch
tran $&t_step $&t_stop 0 $&t_step

let wt = 2 * pi * f0 * time
let out_cos = v(rfout) * cos(wt)
let out_sin = v(rfout) * sin(wt)

* last 10 cycles of each 25-cycle step
* step lines: step, Pin in dBm, Pout in dBm, PAE in %, supply current in mA
let steps = 34
let pin_dbm = vector(34)
let pout_dbm = vector(34)
let pae_pct = vector(34)
let idd_ma = vector(34)
let k = 0
while k < steps
  let t_from = (60 + 25 * k + 15) * period
  let t_to = (60 + 25 * k + 25) * period
  meas tran out_c integ out_cos from=$&t_from to=$&t_to
  meas tran out_s integ out_sin from=$&t_from to=$&t_to
  meas tran i_sup avg i(vsup) from=$&t_from to=$&t_to
  let window = t_to - t_from
  let p_out = ((2 * out_c / window)^2 + (2 * out_s / window)^2) / (2 * 50)
  let p_in = 1e-3 * 10^((-30 + k) / 10)
  let pin_dbm[k] = -30 + k
  let pout_dbm[k] = 10 * log10(p_out / 1e-3)
  let idd_ma[k] = -i_sup * 1e3
  let pae_pct[k] = 100 * (p_out - p_in) / ($vsup_value * -i_sup)
  let pin_k = pin_dbm[k]
  let pout_k = pout_dbm[k]
  let pae_k = pae_pct[k]
  let idd_k = idd_ma[k]
  echo "pout_step $&k $&pin_k $&pout_k $&pae_k $&idd_k"
  let k = k + 1
end

let gain_db = pout_dbm - pin_dbm
let gain_small = gain_db[0]
let psat_dbm = vecmax(pout_dbm)
let pae_max_pct = vecmax(pae_pct)
echo "psat_dbm = $&psat_dbm"
echo "pae_max_pct = $&pae_max_pct"
echo "gain_small_db = $&gain_small"

* output 1 dB compression point, interpolated between steps
let p1db_dbm = pout_dbm[33]
let found = 0
let k = 1
while k < steps
  if (found = 0) & (gain_db[k] < gain_small - 1)
    let drop0 = gain_small - gain_db[k - 1]
    let drop1 = gain_small - gain_db[k]
    let share = (1 - drop0) / (drop1 - drop0)
    let p1db_dbm = pout_dbm[k - 1] + share * (pout_dbm[k] - pout_dbm[k - 1])
    let found = 1
  end
  let k = k + 1
end
echo "p1db_dbm = $&p1db_dbm"

* Supply current and PAE at 8 dBm output, interpolated in Pout between
* steps. A sweep that stays below 8 dBm says so and prints neither.
let found = 0
let k = 1
while k < steps
  if (found = 0) & (pout_dbm[k - 1] < 8) & (pout_dbm[k] >= 8)
    let share = (8 - pout_dbm[k - 1]) / (pout_dbm[k] - pout_dbm[k - 1])
    let idd_8dbm_ma = idd_ma[k - 1] + share * (idd_ma[k] - idd_ma[k - 1])
    let pae_8dbm_pct = pae_pct[k - 1] + share * (pae_pct[k] - pae_pct[k - 1])
    let found = 1
  end
  let k = k + 1
end
if found = 1
  echo "idd_8dbm_ma = $&idd_8dbm_ma"
  echo "pae_8dbm_pct = $&pae_8dbm_pct"
else
  echo "pout_8dbm: the sweep stays below 8 dBm"
end

* the sweep, for the datasheet
* Write it from a plot of its own with the input power as its scale: wrdata
* pairs each vector with the plot's scale, and beyond a short vector's end
* in the transient's plot it writes whatever lies in memory.
set sweep_plot = $curplot
setplot new
let pin_dbm = {$sweep_plot}.pin_dbm
let pout_dbm = {$sweep_plot}.pout_dbm
let gain_db = {$sweep_plot}.gain_db
let pae_pct = {$sweep_plot}.pae_pct
let idd_ma = {$sweep_plot}.idd_ma
setscale pin_dbm
set wr_vecnames
set wr_singlescale
wrdata pout_sweep.txt pout_dbm gain_db pae_pct idd_ma
.endc
.end
