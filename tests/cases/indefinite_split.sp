* ------------------------------------------------------------------------------
* indefinite_split.sp   one primary coupled to four uncoupled secondaries
* ------------------------------------------------------------------------------

* The inductance matrix of this transformer has the eigenvalue
* 1 - 0.75 * sqrt(4) = -0.5 (normalised), so it is a source of power. The
* passivity test must refuse it.
.subckt indefinite_split P S1 S2 S3 S4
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
.ends indefinite_split
