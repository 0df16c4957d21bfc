mu: S-parameters of each stage in place, with and without degeneration
* ------------------------------------------------------------------------------
* mu.sp   in-place four-ports of the driver and the four output units
* ------------------------------------------------------------------------------

.include $ROOT/design/pq_coil.sp
.include $ROOT/design/pq_split.sp
.include $ROOT/design/pq_comb.sp
.include $ROOT/design/pq_out.sp
.include $ROOT/design/pq_top.sp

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
Rbias bias_s bias_en 1k
Rdrv  drv_s  drv_en  1k
Rpa   pa_s   pa_en   1k
Rfast fast_s fast    1k

* ---------------------------------------------------------------- RF

* The RF sources are left off, so that only the macro's own input match
* loads the driver's gates. The 1 Gohm resistors only give the open pads a
* DC path.
Ropen_p rfip  0 1G
Ropen_n rfin  0 1G
Rload   rfout 0 50

Xtop rfip rfin rfout vdd vss iref bias_en drv_en pa_en fast pq_top

* ---------------------------------------------------------------- ports

* Four a unit (driver, then units 1 to 4): gate+, gate-, drain+, drain-.
* One port at a time takes 1 A of AC current with every other port open,
* which gives a column of the impedance matrix in place. The sources carry
* no DC current, so the bias is untouched. ngspice's own .sp analysis was
* not used because its run time grows steeply past six ports.
Iport1   0 xtop.inp       dc 0 ac 0
Iport2   0 xtop.inn       dc 0 ac 0
Iport3   0 xtop.dp        dc 0 ac 0
Iport4   0 xtop.dn        dc 0 ac 0
Iport5   0 xtop.g1p       dc 0 ac 0
Iport6   0 xtop.g1n       dc 0 ac 0
Iport7   0 xtop.xout.d1p  dc 0 ac 0
Iport8   0 xtop.xout.d1n  dc 0 ac 0
Iport9   0 xtop.g2p       dc 0 ac 0
Iport10  0 xtop.g2n       dc 0 ac 0
Iport11  0 xtop.xout.d2p  dc 0 ac 0
Iport12  0 xtop.xout.d2n  dc 0 ac 0
Iport13  0 xtop.g3p       dc 0 ac 0
Iport14  0 xtop.g3n       dc 0 ac 0
Iport15  0 xtop.xout.d3p  dc 0 ac 0
Iport16  0 xtop.xout.d3n  dc 0 ac 0
Iport17  0 xtop.g4p       dc 0 ac 0
Iport18  0 xtop.g4n       dc 0 ac 0
Iport19  0 xtop.xout.d4p  dc 0 ac 0
Iport20  0 xtop.xout.d4n  dc 0 ac 0

* ---------------------------------------------------------------- source ties

* Open (1 Tohm) with degeneration; altered to 1 mohm to tie every source to
* VSS for the table without it.
Rtie1  xtop.sp      vss 1T
Rtie2  xtop.sn      vss 1T
Rtie3  xtop.xout.s1p vss 1T
Rtie4  xtop.xout.s1n vss 1T
Rtie5  xtop.xout.s2p vss 1T
Rtie6  xtop.xout.s2n vss 1T
Rtie7  xtop.xout.s3p vss 1T
Rtie8  xtop.xout.s3n vss 1T
Rtie9  xtop.xout.s4p vss 1T
Rtie10 xtop.xout.s4n vss 1T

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

* 0.5 to 10 GHz at 200 points a decade, one run a port
foreach port 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  alter iport$port acmag = 1
  ac dec 200 0.5e9 10e9
  write mu_deg_{$port}.raw v(xtop.inp) v(xtop.inn) v(xtop.dp) v(xtop.dn) v(xtop.g1p) v(xtop.g1n) v(xtop.xout.d1p) v(xtop.xout.d1n) v(xtop.g2p) v(xtop.g2n) v(xtop.xout.d2p) v(xtop.xout.d2n) v(xtop.g3p) v(xtop.g3n) v(xtop.xout.d3p) v(xtop.xout.d3n) v(xtop.g4p) v(xtop.g4n) v(xtop.xout.d4p) v(xtop.xout.d4n)
  alter iport$port acmag = 0
end

* sources tied to VSS
alter rtie1 = 1m
alter rtie2 = 1m
alter rtie3 = 1m
alter rtie4 = 1m
alter rtie5 = 1m
alter rtie6 = 1m
alter rtie7 = 1m
alter rtie8 = 1m
alter rtie9 = 1m
alter rtie10 = 1m
foreach port 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  alter iport$port acmag = 1
  ac dec 200 0.5e9 10e9
  write mu_nodeg_{$port}.raw v(xtop.inp) v(xtop.inn) v(xtop.dp) v(xtop.dn) v(xtop.g1p) v(xtop.g1n) v(xtop.xout.d1p) v(xtop.xout.d1n) v(xtop.g2p) v(xtop.g2n) v(xtop.xout.d2p) v(xtop.xout.d2n) v(xtop.g3p) v(xtop.g3n) v(xtop.xout.d3p) v(xtop.xout.d3n) v(xtop.g4p) v(xtop.g4n) v(xtop.xout.d4p) v(xtop.xout.d4n)
  alter iport$port acmag = 0
end
.endc
.end
