v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pq_core.sch   four output unit amplifiers with clamps
------------------------------------------------------------} -300 -420 0 0 0.3 0.3 {}
C {pq_ua.sym} 0 0 0 0 {name=XU1}
C {lab_pin.sym} -80 -40 0 0 {name=l1 lab=G1P}
C {lab_pin.sym} -80 -20 0 0 {name=l2 lab=G1N}
C {lab_pin.sym} 80 -40 0 0 {name=l3 lab=D1P}
C {lab_pin.sym} 80 -20 0 0 {name=l4 lab=D1N}
C {lab_pin.sym} 80 20 0 0 {name=l5 lab=S1P}
C {lab_pin.sym} 80 40 0 0 {name=l6 lab=S1N}
C {lab_pin.sym} -80 20 0 0 {name=l7 lab=CLAMP}
C {lab_pin.sym} -80 40 0 0 {name=l8 lab=VSS}
C {pq_ua.sym} 400 0 0 0 {name=XU2}
C {lab_pin.sym} 320 -40 0 0 {name=l9 lab=G2P}
C {lab_pin.sym} 320 -20 0 0 {name=l10 lab=G2N}
C {lab_pin.sym} 480 -40 0 0 {name=l11 lab=D2P}
C {lab_pin.sym} 480 -20 0 0 {name=l12 lab=D2N}
C {lab_pin.sym} 480 20 0 0 {name=l13 lab=S2P}
C {lab_pin.sym} 480 40 0 0 {name=l14 lab=S2N}
C {lab_pin.sym} 320 20 0 0 {name=l15 lab=CLAMP}
C {lab_pin.sym} 320 40 0 0 {name=l16 lab=VSS}
C {pq_ua.sym} 800 0 0 0 {name=XU3}
C {lab_pin.sym} 720 -40 0 0 {name=l17 lab=G3P}
C {lab_pin.sym} 720 -20 0 0 {name=l18 lab=G3N}
C {lab_pin.sym} 880 -40 0 0 {name=l19 lab=D3P}
C {lab_pin.sym} 880 -20 0 0 {name=l20 lab=D3N}
C {lab_pin.sym} 880 20 0 0 {name=l21 lab=S3P}
C {lab_pin.sym} 880 40 0 0 {name=l22 lab=S3N}
C {lab_pin.sym} 720 20 0 0 {name=l23 lab=CLAMP}
C {lab_pin.sym} 720 40 0 0 {name=l24 lab=VSS}
C {pq_ua.sym} 1200 0 0 0 {name=XU4}
C {lab_pin.sym} 1120 -40 0 0 {name=l25 lab=G4P}
C {lab_pin.sym} 1120 -20 0 0 {name=l26 lab=G4N}
C {lab_pin.sym} 1280 -40 0 0 {name=l27 lab=D4P}
C {lab_pin.sym} 1280 -20 0 0 {name=l28 lab=D4N}
C {lab_pin.sym} 1280 20 0 0 {name=l29 lab=S4P}
C {lab_pin.sym} 1280 40 0 0 {name=l30 lab=S4N}
C {lab_pin.sym} 1120 20 0 0 {name=l31 lab=CLAMP}
C {lab_pin.sym} 1120 40 0 0 {name=l32 lab=VSS}
T {one unit per combiner primary, sources to their own degeneration coils} -300 140 0 0 0.25 0.25 {}
C {ipin.sym} -300 -360 0 0 {name=p1 lab=G1P}
C {ipin.sym} -300 -340 0 0 {name=p2 lab=G1N}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=G2P}
C {ipin.sym} -300 -300 0 0 {name=p4 lab=G2N}
C {ipin.sym} -300 -280 0 0 {name=p5 lab=G3P}
C {ipin.sym} -300 -260 0 0 {name=p6 lab=G3N}
C {ipin.sym} -300 -240 0 0 {name=p7 lab=G4P}
C {ipin.sym} -300 -220 0 0 {name=p8 lab=G4N}
C {opin.sym} 1700 -200 0 0 {name=p9 lab=D1P}
C {opin.sym} 1700 -180 0 0 {name=p10 lab=D1N}
C {opin.sym} 1700 -160 0 0 {name=p11 lab=D2P}
C {opin.sym} 1700 -140 0 0 {name=p12 lab=D2N}
C {opin.sym} 1700 -120 0 0 {name=p13 lab=D3P}
C {opin.sym} 1700 -100 0 0 {name=p14 lab=D3N}
C {opin.sym} 1700 -80 0 0 {name=p15 lab=D4P}
C {opin.sym} 1700 -60 0 0 {name=p16 lab=D4N}
C {iopin.sym} 1700 -40 0 0 {name=p17 lab=S1P}
C {iopin.sym} 1700 -20 0 0 {name=p18 lab=S1N}
C {iopin.sym} 1700 0 0 0 {name=p19 lab=S2P}
C {iopin.sym} 1700 20 0 0 {name=p20 lab=S2N}
C {iopin.sym} 1700 40 0 0 {name=p21 lab=S3P}
C {iopin.sym} 1700 60 0 0 {name=p22 lab=S3N}
C {iopin.sym} 1700 80 0 0 {name=p23 lab=S4P}
C {iopin.sym} 1700 100 0 0 {name=p24 lab=S4N}
C {ipin.sym} -300 120 0 0 {name=p25 lab=CLAMP}
C {iopin.sym} 1700 140 0 0 {name=p26 lab=VSS}
