v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {-----------------------------------------------------------------------------
pq_drv.sch   driver pair with gate bias, clamps and damping
-----------------------------------------------------------------------------} -200 -520 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=INN}
C {opin.sym} 1000 -300 0 0 {name=p3 lab=OUTP}
C {opin.sym} 1000 -260 0 0 {name=p4 lab=OUTN}
C {iopin.sym} 1000 -200 0 0 {name=p5 lab=SP}
C {iopin.sym} 1000 -160 0 0 {name=p6 lab=SN}
C {ipin.sym} -300 -200 0 0 {name=p7 lab=VG}
C {ipin.sym} -300 -160 0 0 {name=p8 lab=CLAMP}
C {iopin.sym} 1000 -100 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M1 l=0.13u w=160u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=OUTP}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=GP}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=SP}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=160u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=OUTN}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=GN}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=SN}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
T {160 um in 4 um fingers at 40 uA/um, class AB. A wide pair at low density gives the gm at a low VG, which keeps the peak Vgs within rating at cold} 140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 0 1 0 {name=R3 w=20e-6 l=1.27e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -130 0 0 0 {name=l23 lab=INP}
C {lab_pin.sym} -70 0 0 0 {name=l24 lab=GP}
C {sg13g2_pr/rppd.sym} 250 100 1 0 {name=R4 w=20e-6 l=1.27e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 100 0 0 {name=l25 lab=INN}
C {lab_pin.sym} 280 100 0 0 {name=l26 lab=GN}
T {20 Ohm gate series damping lifts mu above 5 GHz, scaled with the device width} -200 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 200 0 0 {name=M3 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l9 lab=INP}
C {lab_pin.sym} 80 200 0 0 {name=l10 lab=CLAMP}
C {lab_pin.sym} 120 230 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 120 200 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=M4 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l13 lab=INN}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=CLAMP}
C {lab_pin.sym} 420 230 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l16 lab=VSS}
T {gate clamps, sg13_hv because the gates peak near 1.42 V at the cold corner, past the 1.5 V rating less 0.1 V, and the clamps see that as |Vds| and |Vgd|. After a power-down with the carrier still on they hold the gates near VSS} 140 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 -200 0 0 {name=R1 w=1e-6 l=7.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -230 0 0 {name=l17 lab=INP}
C {lab_pin.sym} 100 -170 0 0 {name=l18 lab=VG}
C {sg13g2_pr/rppd.sym} 400 -200 0 0 {name=R2 w=1e-6 l=7.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -230 0 0 {name=l19 lab=INN}
C {lab_pin.sym} 400 -170 0 0 {name=l20 lab=VG}
T {2 kOhm gate feed} 140 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l21 lab=VG}
C {lab_pin.sym} 700 30 0 0 {name=l22 lab=VSS}
T {2.7 pF holds the feed end of the gate resistors at RF ground} 740 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -200 0 0 {name=R5 w=2e-6 l=1.27e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -230 0 0 {name=l27 lab=OUTP}
C {lab_pin.sym} 700 -170 0 0 {name=l28 lab=SNUB}
C {sg13g2_pr/cap_cmim.sym} 850 -200 0 0 {name=C2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 850 -230 0 0 {name=l29 lab=SNUB}
C {lab_pin.sym} 850 -170 0 0 {name=l30 lab=OUTN}
T {200 Ohm and 0.1 pF across the drains damp the pair above 5 GHz} 740 -140 0 0 0.2 0.2 {}
