* ------------------------------------------------------------------------------
* pq_coil.sp   source degeneration coil, Q 10 at 2.44 GHz
* ------------------------------------------------------------------------------

* The kit has no inductor model. The loss is a series resistance that sets
* Q = 2 pi f L / R = 10 at 2.44 GHz.
.subckt pq_coil A B VSS l=0.5n q=10 f0=2.44e9
L1 A mid {l}
R1 mid B {2*3.14159265*f0*l/q}
.ends pq_coil
