v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=P}
C {iopin.sym} -400 40 0 0 {name=p2 lab=N}
C {ipin.sym} -400 80 0 0 {name=p3 lab=TUNE}
C {ipin.sym} -400 120 0 0 {name=p4 lab=TUNE_B}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
T {switched tuning of one combiner primary} -60 -110 0 0 0.4 0.4 {}
L 4 -60 -70 1600 -70 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=P}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=A}
T {8.0 pF a side, 4.0 pF across the primary when closed; bottom plate on the switch} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=C2 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l3 lab=N}
C {lab_pin.sym} 420 30 0 1 {name=l4 lab=B}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=M1 l=0.45u w=1000u ng=100 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l5 lab=A}
C {lab_pin.sym} 820 0 0 0 {name=l6 lab=TUNE}
C {lab_pin.sym} 860 30 0 1 {name=l7 lab=B}
C {lab_pin.sym} 860 0 0 1 {name=l8 lab=VSS}
T {4.9 ohm at typ, 9.4 ohm at slow; open, 0.35 pF at each terminal. The gate is driven directly: a 10 kohm gate resistor left the gate node so weakly held that the operating point met a singular matrix} 900 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 0 0 0 {name=CG model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 1 {name=l9 lab=TUNE}
C {lab_pin.sym} 1260 30 0 1 {name=l10 lab=VSS}
T {2.0 pF, holds the gate against the channel's common mode, which reached the TUNE driver in pq_bias} 1320 40 0 0 0.2 0.2 {}
T {floating node bias} -60 290 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 840 400 0 0 {name=CB model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 840 370 0 1 {name=l15 lab=TUNE_B}
C {lab_pin.sym} 840 430 0 1 {name=l16 lab=VSS}
T {2.0 pF, so that the floating nodes' common mode through RA and RB does not reach the TUNE_B driver} 900 440 0 0 0.2 0.2 {}
L 4 -60 330 1600 330 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RA w=1u l=16.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 1 {name=l11 lab=A}
C {lab_pin.sym} 0 430 0 1 {name=l12 lab=TUNE_B}
T {5 kohm: at VDD when open, so the junctions stay reverse-biased at the drains' swing} 60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 400 0 0 {name=RB w=1u l=16.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 370 0 1 {name=l13 lab=B}
C {lab_pin.sym} 420 430 0 1 {name=l14 lab=TUNE_B}
