model_steps: no-carrier enable steps for the model's delays and time constants
* ------------------------------------------------------------------------------
* model_steps.sp   enable steps with no carrier
* ------------------------------------------------------------------------------

.include $ROOT/design/pq_coil.sp
.include $ROOT/design/pq_split.sp
.include $ROOT/design/pq_comb.sp
.include $ROOT/design/pq_out.sp
.include $ROOT/design/pq_top.sp

.param tclk   = 31.25n
.param t_bias = 5n
.param t_drv  = {t_bias + tclk}
.param t_pa   = {t_bias + 2 * tclk}
.param half   = 0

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

* The steps come one clock apart, as pq_seq makes them, and FAST is high
* from the first step until one clock after the last, as pq_seq holds it.
Vbias bias_s 0 pwl(0 0 {t_bias} 0 {t_bias + 1n} {vdd})
Vdrv  drv_s  0 pwl(0 0 {t_drv}  0 {t_drv + 1n}  {vdd})
Vpa   pa_s   0 pwl(0 0 {t_pa}   0 {t_pa + 1n}   {vdd})
Vfast fast_s 0 pwl(0 0 {t_bias} 0 {t_bias + 1n} {vdd}
+                  {t_pa + tclk} {vdd} {t_pa + tclk + 1n} 0)
Vhalf half_s 0 pwl(0 0 {t_bias} 0 {t_bias + 1n} {half * vdd})
Rbias bias_s bias_en 1k
Rdrv  drv_s  drv_en  1k
Rpa   pa_s   pa_en   1k
Rfast fast_s fast    1k
Rhalf half_s half_en 1k

* ---------------------------------------------------------------- RF

* No carrier: the 50 ohm sources sit at 0 V.
Rrfp  rfip  0 50
Rrfn  rfin  0 50
Rload rfout 0 50

Xtop rfip rfin rfout vdd vss iref bias_en drv_en pa_en fast half_en pq_top

.control
set num_threads=1

* power-down operating point
op
let idd_op = -i(vsup) * 1e6
echo "op: idd $&idd_op uA in power-down"

* The last step's settling is followed for 100 ns. With no carrier a step
* of 50 ps resolves the 1 ns edges: at typ it gave the delays and time
* constants of a 20 ps step within 0.3 % for 40 % of the CPU.
save v(bias_en) v(drv_en) v(pa_en) v(xtop.vg_drv) v(xtop.g1p) vsup#branch
tran 50p 167.5n 0 50p
write model_steps.raw
.endc
.end
