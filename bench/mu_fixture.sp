* ------------------------------------------------------------------------------
* mu_fixture.sp   macro, supply, enables and injection ports of the mu decks
* ------------------------------------------------------------------------------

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

* The RF sources are left off, so that only the macro's own input match
* loads the driver's gates. The 1 Gohm resistors only give the open pads a
* DC path.
Ropen_p rfip  0 1G
Ropen_n rfin  0 1G
Rload   rfout 0 50

Xtop rfip rfin rfout vdd vss iref bias_en drv_en pa_en fast half_en pq_top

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
