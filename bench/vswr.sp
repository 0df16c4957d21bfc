vswr: full drive at 2.44 GHz into four VSWR 3:1 loads, device stress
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

.option reltol=1e-3

* ---------------------------------------------------------------- bench

* psat's bench around one macro, enables held on, RFOUT brought out to the
* load
.subckt vswr_case rfout
Vsup  vsup  0      {vdd}
Lsup  vsup  vdd_l  1n
Rsup  vdd_l vdd    0.2
Lvss  vss   0      50p

Iref  0     iref   50u
Rref  iref  0      1Meg

Vbias bias_s 0 {vdd}
Vdrv  drv_s  0 {vdd}
Vpa   pa_s   0 {vdd}
Vfast fast_s 0 0
Rbias bias_s bias_en 1k
Rdrv  drv_s  drv_en  1k
Rpa   pa_s   pa_en   1k
Rfast fast_s fast    1k

Vrfp  rfp_s  0 sin(0 {amp} {f0} 0 0 0)
Vrfn  rfn_s  0 sin(0 {amp} {f0} 0 0 180)
Rrfp  rfp_s  rfip 50
Rrfn  rfn_s  rfin 50

Xtop rfip rfin rfout vdd vss iref bias_en drv_en pa_en fast pq_top
.ends vswr_case

* ---------------------------------------------------------------- loads

* Reflection 0.5 against 50 ohm at 0, 90, 180 and 270 degrees, the
* reactances set at f0
Xp0    out0    vswr_case
Rp0    out0    0      150

Xp90   out90   vswr_case
Rp90   out90   l90    30
Lp90   l90     0      2.6091n

Xp180  out180  vswr_case
Rp180  out180  0      16.667

Xp270  out270  vswr_case
Rp270  out270  c270   30
Cp270  c270    0      1.6307p

.control
set num_threads=1
let f0 = 2.44e9
let period = 1 / f0

* operating point of each case
op
let vd_drv_0 = v(xp0.xtop.vd_drv)
let vd_drv_90 = v(xp90.xtop.vd_drv)
let vd_drv_180 = v(xp180.xtop.vd_drv)
let vd_drv_270 = v(xp270.xtop.vd_drv)
let idd_op = -i(v.xp0.vsup) * 1e3
echo "op: vd_drv $&vd_drv_0 $&vd_drv_90 $&vd_drv_180 $&vd_drv_270 V, idd $&idd_op mA a case"
if (vd_drv_0 < 0.6) | (vd_drv_0 > 0.9) | (idd_op < 5) | (idd_op > 150)
  echo "operating point check failed"
  quit 1
end
if (abs(vd_drv_90 - vd_drv_0) > 1e-3) | (abs(vd_drv_180 - vd_drv_0) > 1e-3) | (abs(vd_drv_270 - vd_drv_0) > 1e-3)
  echo "the four cases differ in their operating point"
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
