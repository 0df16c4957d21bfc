bare_ua: one output unit alone, with no coils, interstage or combiner
* ------------------------------------------------------------------------------
* bare_ua.sp   mu of an output unit out of place
* ------------------------------------------------------------------------------

* Shows why a mu row cannot be set on the core alone: the unit is biased at
* 2 mA a device through ideal chokes (unit 1 of pq_core, the others off) and seen from 50 ohm ports, with its
* sources on VSS.

Vdd   vdd   0 {vdd}
Vg    vg    0 0.763
Vc    clamp 0 0
Lgp   vg    gp 1
Lgn   vg    gn 1
Ldp   vdd   dp 1
Ldn   vdd   dn 1

* unit 1 of the core; units 2 to 4 have their gates on VSS
X1 gp gn 0 0 0 0 0 0 dp dn vdd vdd vdd vdd vdd vdd
+  0 0 0 0 0 0 0 0 clamp 0 pq_core

Cb1 gp p1 1
Cb2 gn p2 1
Cb3 dp p3 1
Cb4 dn p4 1
Vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
Vp2 p2 0 dc 0 ac 1 portnum 2 z0 50
Vp3 p3 0 dc 0 ac 1 portnum 3 z0 50
Vp4 p4 0 dc 0 ac 1 portnum 4 z0 50

.control
set num_threads=1
op
let idd_ma = -i(vdd) * 1e3
echo "idd_ma = $&idd_ma"
sp dec 200 0.5e9 10e9
write bare_ua.raw
.endc
.end
