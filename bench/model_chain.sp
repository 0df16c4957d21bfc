model_chain: the whole chain's stepped input-power sweep for the model fit
* ------------------------------------------------------------------------------
* model_chain.sp   chain sweep, driver block run and transistor Pout
* ------------------------------------------------------------------------------

.include $ROOT/design/pq_coil.sp
.include $ROOT/design/pq_split.sp
.include $ROOT/design/pq_comb.sp
.include $ROOT/design/pq_out.sp
.include $ROOT/design/pq_top.sp

.param f0 = 2.44e9
.param half = 0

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

* Available power in dBm: the first level for a 40-cycle start, then one
* level every 20 cycles, each change at a whole cycle: 180 cycles in all.
Vpin  pin   0 pwl(0 -20
+ {40/f0} -20 {40/f0+1p} -12
+ {60/f0} -12 {60/f0+1p}  -8
+ {80/f0}  -8 {80/f0+1p}  -6
+ {100/f0} -6 {100/f0+1p} -4
+ {120/f0} -4 {120/f0+1p} -2
+ {140/f0} -2 {140/f0+1p} -1
+ {160/f0} -1 {160/f0+1p}  0)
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
let vd_drv = v(xtop.vd_drv)
let vg_out = v(xtop.vg_out)
let idd_op = -i(vsup) * 1e3
echo "op: vd_drv $&vd_drv V, vg_out $&vg_out V, idd $&idd_op mA"
if (vd_drv < 0.6) | (vd_drv > 0.9) | (vg_out < 0.3) | (vg_out > 1.2) | (idd_op < 5) | (idd_op > 150)
  echo "operating point check failed"
  quit 1
end

let t_stop = 180 * period
let t_step = period / 50
save v(rfout) v(pin) vsup#branch v(xtop.g1p) v(xtop.g1n) v(xtop.g2p) v(xtop.g2n) v(xtop.g3p) v(xtop.g3n) v(xtop.g4p) v(xtop.g4n)
tran $&t_step $&t_stop 0 $&t_step

let wt = 2 * pi * f0 * time
let out_cos = v(rfout) * cos(wt)
let out_sin = v(rfout) * sin(wt)
let g1 = v(xtop.g1p) - v(xtop.g1n)
let g2 = v(xtop.g2p) - v(xtop.g2n)
let g3 = v(xtop.g3p) - v(xtop.g3n)
let g4 = v(xtop.g4p) - v(xtop.g4n)
let g1_cos = g1 * cos(wt)
let g1_sin = g1 * sin(wt)
let g2_cos = g2 * cos(wt)
let g2_sin = g2 * sin(wt)
let g3_cos = g3 * cos(wt)
let g3_sin = g3 * sin(wt)
let g4_cos = g4 * cos(wt)
let g4_sin = g4 * sin(wt)

* the last 8 cycles of each level
* fields: step, Pin in dBm, RFOUT peak, four gate peaks, supply current
let k = 0
while k < 8
  let t_to = (40 + 20 * k) * period
  let t_from = t_to - 8 * period
  meas tran pin_k   avg v(pin) from=$&t_from to=$&t_to
  meas tran out_c   integ out_cos from=$&t_from to=$&t_to
  meas tran out_s   integ out_sin from=$&t_from to=$&t_to
  meas tran g1_c    integ g1_cos from=$&t_from to=$&t_to
  meas tran g1_s    integ g1_sin from=$&t_from to=$&t_to
  meas tran g2_c    integ g2_cos from=$&t_from to=$&t_to
  meas tran g2_s    integ g2_sin from=$&t_from to=$&t_to
  meas tran g3_c    integ g3_cos from=$&t_from to=$&t_to
  meas tran g3_s    integ g3_sin from=$&t_from to=$&t_to
  meas tran g4_c    integ g4_cos from=$&t_from to=$&t_to
  meas tran g4_s    integ g4_sin from=$&t_from to=$&t_to
  meas tran i_sup   avg i(vsup) from=$&t_from to=$&t_to
  let window = t_to - t_from
  let a_out = 2 * sqrt(out_c^2 + out_s^2) / window
  let a_g1 = 2 * sqrt(g1_c^2 + g1_s^2) / window
  let a_g2 = 2 * sqrt(g2_c^2 + g2_s^2) / window
  let a_g3 = 2 * sqrt(g3_c^2 + g3_s^2) / window
  let a_g4 = 2 * sqrt(g4_c^2 + g4_s^2) / window
  let idd = -i_sup
  echo "chain_step $&k $&pin_k $&a_out $&a_g1 $&a_g2 $&a_g3 $&a_g4 $&idd"
  let k = k + 1
end
.endc
.end
