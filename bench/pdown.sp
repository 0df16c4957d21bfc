pdown: supply current in power-down with CLK running
* ------------------------------------------------------------------------------
* pdown.sp   power-down supply current, pq_seq as routed cells
* ------------------------------------------------------------------------------

.include $ROOT/design/pq_coil.sp
.include $ROOT/design/pq_split.sp
.include $ROOT/design/pq_comb.sp
.include $ROOT/design/pq_out.sp
.include $ROOT/design/pq_top.sp
.include $ROOT/build/seq/pq_seq_cells.spice

.param tclk = 31.25n
.param half = 0

* KLU gave 6.837 uA against 6.839 uA at fast and 85 C in 12 % less CPU time.
.option klu

* ---------------------------------------------------------------- supply

Vsup  vsup  0      {vdd}
Lsup  vsup  vdd_l  1n
Rsup  vdd_l vdd    0.2
Lvss  vss   0      50p

* ---------------------------------------------------------------- reference

Iref  0     iref   50u
Rref  iref  0      1Meg

* ---------------------------------------------------------------- clock, reset, enable

Vclk  clk   0 pulse(0 {vdd} 0 1n 1n {tclk / 2 - 1n} {tclk})
Vrst  rst_n 0 pwl(0 {vdd} 2n {vdd} 3n 0 12n 0 13n {vdd})
Ven   en    0 0
Vhalf half  0 {half * vdd}

* ---------------------------------------------------------------- sequencer

* The routed pq_seq in the kit's cells, fed from the macro's VDD behind the
* bench's 1 nH and 0.2 ohm; Vseq carries its share alone.
Vseq  vdd   vdd_seq 0
Xseq  clk rst_n en half bias_en drv_en pa_en fast ready half_en vdd_seq vss pq_seq
Rrdy  ready 0       1Meg

* ---------------------------------------------------------------- RF, no carrier

Rrfp  rfip  0 50
Rrfn  rfin  0 50
Rload rfout 0 50

Xtop rfip rfin rfout vdd vss iref bias_en drv_en pa_en fast half_en pq_top

.control
set num_threads=1

* 40 CLK cycles; the current is averaged over the last 16
tran 0.1n 1.25u
meas tran i_sup avg i(vsup) from=750n to=1.25u
meas tran i_seq avg i(vseq) from=750n to=1.25u
let idd_ua = -i_sup * 1e6
let seq_idd_ua = i_seq * 1e6
echo "idd_ua = $&idd_ua"
echo "seq_idd_ua = $&seq_idd_ua"
.endc
.end
