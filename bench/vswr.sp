vswr: full drive at 2.44 GHz into a VSWR 3:1 load at one phase, device stress
* ------------------------------------------------------------------------------
* vswr.sp   device stress at Psat into mismatched loads
* ------------------------------------------------------------------------------

.include $ROOT/design/pq_coil.sp
.include $ROOT/design/pq_split.sp
.include $ROOT/design/pq_comb.sp
.include $ROOT/design/pq_out.sp
.include $ROOT/design/pq_top.sp

.param f0      = 2.44e9
.param pin_dbm = 0
.param amp     = {sqrt(0.2 * 10**(pin_dbm / 10))}
.param half    = 0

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

Vrfp  rfp_s  0 sin(0 {amp} {f0} 0 0 0)
Vrfn  rfn_s  0 sin(0 {amp} {f0} 0 0 180)
Rrfp  rfp_s  rfip 50
Rrfn  rfn_s  rfin 50

Xtop rfip rfin rfout vdd vss iref bias_en drv_en pa_en fast half_en pq_top

* ---------------------------------------------------------------- load

* Reflection 0.5 against 50 ohm at the angle phase, which the row gives
* (0, 90, 180 or 270 degrees, one run each): 150 ohm, 30 + j40, 16.7 ohm and
* 30 - j40 ohm, the reactances set at f0. The unused element is 1 fH or 1 F.
Rload rfout load_l {phase == 0 ? 150 : phase == 180 ? 16.667 : 30}
Lload load_l load_c {phase == 90 ? 2.6091n : 1e-15}
Cload load_c 0      {phase == 270 ? 1.6307p : 1}

.control
set num_threads=1
let f0 = 2.44e9
let period = 1 / f0

* operating point
op
let vd_drv = v(xtop.vd_drv)
let idd_op = -i(vsup) * 1e3
echo "op: vd_drv $&vd_drv V, idd $&idd_op mA"
if (vd_drv < 0.6) | (vd_drv > 0.9) | (idd_op < 5) | (idd_op > 150)
  echo "operating point check failed"
  quit 1
end
listing e > devices.txt

* 80 carrier cycles at full drive
let t_stop = 80 * period
let t_step = period / 100
tran $&t_step $&t_stop 0 $&t_step
write vswr.raw
.endc
.end
