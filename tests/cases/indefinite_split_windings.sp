* ------------------------------------------------------------------------------
* indefinite_split_windings.sp   the indefinite transformer with winding capacitance
* ------------------------------------------------------------------------------

* indefinite_split.sp with the lumped winding capacitance that pq_split now
* carries, to substrate at every end and between the windings. The inductance
* matrix is still indefinite, and the capacitors must not hide it.
.subckt indefinite_split_windings P S1 S2 S3 S4
L0 P 0 1n
L1 S1 0 1n
L2 S2 0 1n
L3 S3 0 1n
L4 S4 0 1n
K1 L0 L1 0.75
K2 L0 L2 0.75
K3 L0 L3 0.75
K4 L0 L4 0.75
R0 P 0 2k

* winding capacitance
CP  P  0  23f
C1  S1 0  22f
C2  S2 0  22f
C3  S3 0  22f
C4  S4 0  22f
CX1 P  S1 64f
CX2 P  S2 64f
CX3 P  S3 64f
CX4 P  S4 64f
.ends indefinite_split_windings
