core_mu: S-parameters of the output units in place, with degeneration
* ------------------------------------------------------------------------------
* core_mu.sp   in-place four-ports of the four output units
* ------------------------------------------------------------------------------

* ---------------------------------------------------------------- other leaves

* pq_core is the only cell of its own configuration, so the leaves around it
* come from their built schematic netlists here (make build).
.include $ROOT/build/netlist/pq_bias.spice
.include $ROOT/build/netlist/pq_vreg.spice
.include $ROOT/build/netlist/pq_drv.spice
.include $ROOT/build/netlist/pq_tsw.spice

* ---------------------------------------------------------------- levels

.include $ROOT/design/pq_coil.sp
.include $ROOT/design/pq_split.sp
.include $ROOT/design/pq_comb.sp
.include $ROOT/design/pq_out.sp
.include $ROOT/design/pq_top.sp

.param half = 0

* ---------------------------------------------------------------- macro and ports

.include $ROOT/bench/mu_fixture.sp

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

* output units' ports only, sources on their coils
foreach port 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  alter iport$port acmag = 1
  ac dec 200 0.5e9 10e9
  write mu_deg_{$port}.raw v(xtop.inp) v(xtop.inn) v(xtop.dp) v(xtop.dn) v(xtop.g1p) v(xtop.g1n) v(xtop.xout.d1p) v(xtop.xout.d1n) v(xtop.g2p) v(xtop.g2n) v(xtop.xout.d2p) v(xtop.xout.d2n) v(xtop.g3p) v(xtop.g3n) v(xtop.xout.d3p) v(xtop.xout.d3n) v(xtop.g4p) v(xtop.g4n) v(xtop.xout.d4p) v(xtop.xout.d4n)
  alter iport$port acmag = 0
end
.endc
.end
