v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pq_ua.sch   output unit amplifier, sg13_hv pair
------------------------------------------------------------} -160 -380 0 0 0.3 0.3 {}
T {-------------------------------------------------- common-source pair} -160 -240 0 0 0.3 0.3 {}
T {-------------------------------------------------- power-down gate clamps} -160 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=60u ng=12 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=GP}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=DP}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=SP}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {480 um carries the 29 mA peak at
Vgs = VG_OUT + 0.7 V with the drain near its
knee. Eight pieces of 12 fingers, because the
model gives every instance 35 ohm of gate
resistance (rgo)} 60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M2 l=0.45u w=60u ng=12 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=GN}
C {lab_pin.sym} 420 -30 0 0 {name=l6 lab=DN}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=SN}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
T {same as M1, drawn separately for
matching in the ABBA layout} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M3 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l9 lab=CLAMP}
C {lab_pin.sym} 20 270 0 0 {name=l10 lab=GP}
C {lab_pin.sym} 20 330 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l12 lab=VSS}
T {20 um holds the gate at VSS in
power-down, small beside the 0.86 pF
of the output device's gate} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=M4 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l13 lab=CLAMP}
C {lab_pin.sym} 420 270 0 0 {name=l14 lab=GN}
C {lab_pin.sym} 420 330 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 420 300 0 0 {name=l16 lab=VSS}
T {same as M3} 460 270 0 0 0.2 0.2 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=GP}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=GN}
C {opin.sym} 800 -200 0 0 {name=p3 lab=DP}
C {opin.sym} 800 -170 0 0 {name=p4 lab=DN}
C {iopin.sym} 800 -110 0 0 {name=p5 lab=SP}
C {iopin.sym} 800 -80 0 0 {name=p6 lab=SN}
C {ipin.sym} -300 -110 0 0 {name=p7 lab=CLAMP}
C {iopin.sym} 800 -20 0 0 {name=p8 lab=VSS}
