model_stage: the output stage driven at its gates, stepped, for the model fit
* ------------------------------------------------------------------------------
* model_stage.sp   output-stage block run against gate amplitude
* ------------------------------------------------------------------------------

.include $ROOT/design/pq_coil.sp
.include $ROOT/design/pq_comb.sp
.include $ROOT/design/pq_out.sp

.param f0   = 2.44e9
.param half = 0

.option reltol=1e-3

* ---------------------------------------------------------------- supply

Vsup  vsup  0      {vdd}
Lsup  vsup  vdd_l  1n
Rsup  vdd_l vdd    0.2
Lvss  vss   0      50p

* 206 pF, as in pq_top
XCDEC vdd vss cap_cmim w=70u l=70u m=28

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

* ---------------------------------------------------------------- bias and feed

* pq_bias and pq_vreg as pq_top wires them, so that the gates sit on the
* corner's VG_OUT and the clamps get pq_top's control. The regulator is
* loaded by the interstage's primary tap capacitance and the bias by the
* secondaries' tap decoupling.
XBIAS vdd vss iref bias_en drv_en pa_en fast half_en vg_drv vg_out vg_off
+     vref ib_vreg drv_on drv_clamp pa_clamp tune tune_b pq_bias
XVREG vdd vss vref ib_vreg drv_on vd_drv vd_drv pq_vreg
XCD   vd_drv vss cap_cmim w=40u l=40u m=17           ; primary tap, 40 pF
XCG   vg_out vss cap_cmim w=50u l=50u m=2            ; taps of units 1 and 3
XCGO  vg_off vss cap_cmim w=50u l=50u m=2            ; taps of units 2 and 4

* ---------------------------------------------------------------- gate drive

* Differential peak amplitude at the gates in V, over the range that the
* chain sweep gives them at the four corners: the first level for a
* 40-cycle start, then one level every 20 cycles, 180 cycles in all. Every
* unit's gate pair gets the same sinusoid about its own tap (VG_OUT for units
* 1 and 3, VG_OFF for units 2 and 4); the sources follow the tap and draw
* nothing from it.
Vamp  amp   0 pwl(0 0.20
+ {40/f0}  0.20 {40/f0+1p}  0.40
+ {60/f0}  0.40 {60/f0+1p}  0.60
+ {80/f0}  0.60 {80/f0+1p}  0.80
+ {100/f0} 0.80 {100/f0+1p} 1.00
+ {120/f0} 1.00 {120/f0+1p} 1.15
+ {140/f0} 1.15 {140/f0+1p} 1.30
+ {160/f0} 1.30 {160/f0+1p} 1.50)
Bgp   gp    0 v = v(vg_out) + 0.5 * v(amp) * sin(2 * pi * f0 * time)
Bgn   gn    0 v = v(vg_out) - 0.5 * v(amp) * sin(2 * pi * f0 * time)
Bgpo  gpo   0 v = v(vg_off) + 0.5 * v(amp) * sin(2 * pi * f0 * time)
Bgno  gno   0 v = v(vg_off) - 0.5 * v(amp) * sin(2 * pi * f0 * time)
Rload rfout 0 50

XOUT  gp gn gpo gno gp gn gpo gno pa_clamp tune tune_b vdd rfout vss pq_out

.control
set num_threads=1
let f0 = 2.44e9
let period = 1 / f0

* operating point
op
let vd_drv = v(vd_drv)
let vg_out = v(vg_out)
let idd_op = -i(vsup) * 1e3
echo "op: vd_drv $&vd_drv V, vg_out $&vg_out V, idd $&idd_op mA"
if (vd_drv < 0.6) | (vd_drv > 0.9) | (vg_out < 0.3) | (vg_out > 1.2) | (idd_op < 2) | (idd_op > 150)
  echo "operating point check failed"
  quit 1
end

let t_stop = 180 * period
let t_step = period / 50
save v(rfout) v(gp) v(gn) vsup#branch
tran $&t_step $&t_stop 0 $&t_step

let wt = 2 * pi * f0 * time
let out_cos = v(rfout) * cos(wt)
let out_sin = v(rfout) * sin(wt)
let g_cos = (v(gp) - v(gn)) * cos(wt)
let g_sin = (v(gp) - v(gn)) * sin(wt)

* the last 8 cycles of each level
* fields: step, gate peak, RFOUT peak, supply current
let k = 0
while k < 8
  let t_to = (40 + 20 * k) * period
  let t_from = t_to - 8 * period
  meas tran g_c   integ g_cos from=$&t_from to=$&t_to
  meas tran g_s   integ g_sin from=$&t_from to=$&t_to
  meas tran out_c integ out_cos from=$&t_from to=$&t_to
  meas tran out_s integ out_sin from=$&t_from to=$&t_to
  meas tran i_sup avg i(vsup) from=$&t_from to=$&t_to
  let window = t_to - t_from
  let a_gate = 2 * sqrt(g_c^2 + g_s^2) / window
  let a_out = 2 * sqrt(out_c^2 + out_s^2) / window
  let idd = -i_sup
  echo "stage_step $&k $&a_gate $&a_out $&idd"
  let k = k + 1
end
.endc
.end
