gain: small-signal gain from 2.40 to 2.4835 GHz
* ------------------------------------------------------------------------------
* gain.sp   transducer gain from the 100 ohm source to the 50 ohm load
* ------------------------------------------------------------------------------

.include $ROOT/design/pq_coil.sp
.include $ROOT/design/pq_split.sp
.include $ROOT/design/pq_comb.sp
.include $ROOT/design/pq_out.sp
.include $ROOT/design/pq_top.sp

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

* Unit open-circuit amplitude on each side: 5 mW available from 100 ohm.
Vrfp  rfp_s  0 dc 0 ac 1
Vrfn  rfn_s  0 dc 0 ac 1 180
Rrfp  rfp_s  rfip 50
Rrfn  rfn_s  rfin 50
Rload rfout  0    50

Xtop rfip rfin rfout vdd vss iref bias_en drv_en pa_en fast half_en pq_top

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

ac lin 35 2.40e9 2.4835e9
let gain = db(v(rfout)) - 10 * log10(2 * 50 * 5e-3)
meas ac gain_db min gain
meas ac gain_max_db max gain
.endc
.end
