kick: ring-down after a kick into an output gate and into VDD, no carrier
* ------------------------------------------------------------------------------
* kick.sp   stability in time of the enabled macro
* ------------------------------------------------------------------------------

.include $ROOT/design/pq_coil.sp
.include $ROOT/design/pq_split.sp
.include $ROOT/design/pq_comb.sp
.include $ROOT/design/pq_out.sp
.include $ROOT/design/pq_top.sp
.include $ROOT/bench/kick_shape.sp

.param half = 0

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

* Both sources sit at their DC value of 0 V with no carrier.
Vrfp  rfp_s  0 0
Vrfn  rfn_s  0 0
Rrfp  rfp_s  rfip 50
Rrfn  rfn_s  rfin 50
Rload rfout  0    50

Xtop rfip rfin rfout vdd vss iref bias_en drv_en pa_en fast half_en pq_top

* ---------------------------------------------------------------- kicks

* One 10 ps raised-cosine pulse at 1 ns, driven between VSS and the node:
* from the bench ground, 1 A in 5 ps through the 50 pH of Lvss would add a
* 10 V spike. Only one kick is live in a run; the other's gain is zero,
* which leaves it an open circuit.
Xshape shape kick_shape t0=1n width=10p
Ggate  vss xtop.g1p shape 0 1m              $ 5 fC, about 30 mV on the gate
Gvdd   vss vdd      shape 0 0               $ 1 A in the second run: 5 pC, about 25 mV on 206 pF

.control
set num_threads=1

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

* Trapezoidal integration overrides the configuration's Gear, which damps an
* undamped ring numerically and would pass a growing one. Every source is at
* its DC value, so the run starts settled at the operating point, and the
* 1 ns before the kick is kept to show that it stays there.
option method=trap
save v(rfout) v(vdd) v(xtop.g1p)

* kick into the gate of unit 1, 50 ns after it
tran 5p 51n 0 5p
echo "integration: $method"
write kick_gate.raw v(rfout) v(vdd) v(xtop.g1p)

* A second tran after alter started from a wrong operating point (gate at
* -1.8 V), so the deck is reset first. Reset reloads the configuration's
* Gear, so trapezoidal integration is set again.
reset
option method=trap
save v(rfout) v(vdd) v(xtop.g1p)
alter ggate gain = 0
alter gvdd gain = 1

* kick into VDD
tran 5p 51n 0 5p
echo "integration: $method"
write kick_vdd.raw v(rfout) v(vdd) v(xtop.g1p)
.endc
.end
