* ------------------------------------------------------------------------------
* pq_coil.sp   source degeneration coil, Q 10 at 2.44 GHz
* ------------------------------------------------------------------------------

* The kit has no inductor model. The loss is a series resistance that sets
* Q = 2 pi f L / R = 10 at 2.44 GHz.
*
* The capacitance to substrate is an estimate from each coil's outline, not
* extracted. Every outline is an octagon of two or five turns on TopMetal2
* with 2.1 um spacing, the kit's inductor rules, and its inductance is checked
* with the modified Wheeler expression (current sheet in brackets). The kit's
* TopMetal2 gives 3.23 aF/um2 over the turns and half of each gap and
* 41.8 aF/um along the outer and inner edges. Half of the total is placed at
* each end, because either end of a coil can swing. The outline follows l, so
* a coil of another value must be given its own csub.
*
*   l       turns  width  across  Wheeler (sheet)  area             edges            csub
*   0.3 nH  2      16 um  105 um  0.30 (0.31) nH    8010 um2  26 fF   470 um  20 fF    45 fF
*   0.5 nH  2      16 um  133 um  0.50 (0.51) nH   11180 um2  36 fF   655 um  27 fF    64 fF
*   5.5 nH  5       5 um  176 um  5.50 (5.49) nH   15780 um2  51 fF   945 um  40 fF    91 fF
.subckt pq_coil A B VSS l=0.5n q=10 f0=2.44e9
+ csub={l < 0.4n ? 45f : l < 2n ? 64f : 91f}
L1 A mid {l}
R1 mid B {2*3.14159265*f0*l/q}

* substrate, estimate
CA A VSS {csub/2}
CB B VSS {csub/2}
.ends pq_coil
