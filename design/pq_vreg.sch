v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 80 0 0 {name=p3 lab=VREF}
C {ipin.sym} -600 120 0 0 {name=p4 lab=IBIAS}
C {ipin.sym} -600 160 0 0 {name=p5 lab=EN}
C {ipin.sym} -600 200 0 0 {name=p6 lab=FB}
C {opin.sym} -600 240 0 0 {name=p7 lab=VOUT}
T {enable and bias} -60 -110 0 0 0.4 0.4 {}
L 4 -60 -70 2520 -70 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MIEn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=en_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {enable receiver} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MIEp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 440 30 0 1 {name=l6 lab=en_n}
C {lab_pin.sym} 400 0 0 0 {name=l7 lab=EN}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MNB l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=IBIAS}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=VSS}
T {25 uA in} 900 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MNBO l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=IBIAS}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=en_n}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MNT l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=IBIAS}
C {lab_pin.sym} 1700 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=VSS}
T {tail 100 uA} 1740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MNBL l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 lab=VOUT}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=IBIAS}
C {lab_pin.sym} 2120 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=VSS}
T {50 uA minimum load keeps the loop closed with no driver current} 2160 40 0 0 0.2 0.2 {}
T {error amplifier} -60 150 0 0 0.4 0.4 {}
L 4 -60 190 2520 190 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MNR l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=pr}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=vref_f}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=VSS}
T {symmetric OTA, input pair at 5 uA/um} 60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 260 0 0 {name=MNF l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=l29 lab=pf}
C {lab_pin.sym} 400 260 0 0 {name=l30 lab=FB}
C {lab_pin.sym} 440 290 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 440 260 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 260 0 0 {name=MPR l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 860 290 0 1 {name=l34 lab=pr}
C {lab_pin.sym} 820 260 0 0 {name=l35 lab=pr}
C {lab_pin.sym} 860 260 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 260 0 0 {name=MPF l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1280 290 0 1 {name=l38 lab=pf}
C {lab_pin.sym} 1240 260 0 0 {name=l39 lab=pf}
C {lab_pin.sym} 1280 260 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 260 0 0 {name=MPRM l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 230 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1700 290 0 1 {name=l42 lab=nm}
C {lab_pin.sym} 1660 260 0 0 {name=l43 lab=pr}
C {lab_pin.sym} 1700 260 0 1 {name=l44 lab=VDD}
T {current gain 2} 1740 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 260 0 0 {name=MPFM l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 2120 290 0 1 {name=l46 lab=gate}
C {lab_pin.sym} 2080 260 0 0 {name=l47 lab=pf}
C {lab_pin.sym} 2120 260 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MNM l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l49 lab=nm}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=nm}
C {lab_pin.sym} 20 550 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 520 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 520 0 0 {name=MNMO l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=l53 lab=gate}
C {lab_pin.sym} 400 520 0 0 {name=l54 lab=nm}
C {lab_pin.sym} 440 550 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 440 520 0 1 {name=l56 lab=VSS}
T {power-down} -60 670 0 0 0.4 0.4 {}
L 4 -60 710 2520 710 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MPGO l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 20 810 0 1 {name=l58 lab=gate}
C {lab_pin.sym} -20 780 0 0 {name=l59 lab=EN}
C {lab_pin.sym} 20 780 0 1 {name=l60 lab=VDD}
T {weak, so the pass device turns off over about 10 ns and the supply current falls slowly enough that VDD stays within 80 mV of its setting} 60 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 780 0 0 {name=MPRO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 750 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 440 810 0 1 {name=l62 lab=pr}
C {lab_pin.sym} 400 780 0 0 {name=l63 lab=EN}
C {lab_pin.sym} 440 780 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 780 0 0 {name=MPFO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 750 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 860 810 0 1 {name=l66 lab=pf}
C {lab_pin.sym} 820 780 0 0 {name=l67 lab=EN}
C {lab_pin.sym} 860 780 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 780 0 0 {name=MNMZ l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 750 0 1 {name=l69 lab=nm}
C {lab_pin.sym} 1240 780 0 0 {name=l70 lab=en_n}
C {lab_pin.sym} 1280 810 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1280 780 0 1 {name=l72 lab=VSS}
T {start-up assist} -60 930 0 0 0.4 0.4 {}
L 4 -60 970 2520 970 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MNSU l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l73 lab=gate}
C {lab_pin.sym} -20 1040 0 0 {name=l74 lab=vref_f}
C {lab_pin.sym} 20 1070 0 1 {name=l75 lab=su}
C {lab_pin.sym} 20 1040 0 1 {name=l76 lab=VSS}
T {pulls the pass gate toward VOUT until VOUT is within a threshold of VREF} 60 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1040 0 0 {name=MNSE l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1010 0 1 {name=l77 lab=su}
C {lab_pin.sym} 400 1040 0 0 {name=l78 lab=EN}
C {lab_pin.sym} 440 1070 0 1 {name=l79 lab=VOUT}
C {lab_pin.sym} 440 1040 0 1 {name=l80 lab=VSS}
T {pass device} -60 1190 0 0 0.4 0.4 {}
L 4 -60 1230 2520 1230 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MPP l=0.13u w=1000u ng=200 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 20 1330 0 1 {name=l82 lab=VOUT}
C {lab_pin.sym} -20 1300 0 0 {name=l83 lab=gate}
C {lab_pin.sym} 20 1300 0 1 {name=l84 lab=VDD}
T {25 mA at 0.35 V at cold (22.5 mA at slow), the driver's mean current at Psat} 60 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1300 0 0 {name=CC model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 420 1270 0 1 {name=l85 lab=cc}
C {lab_pin.sym} 420 1330 0 1 {name=l86 lab=gate}
T {Miller compensation, 2 pF} 480 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 1300 0 0 {name=RZ w=2u l=4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1270 0 1 {name=l87 lab=VOUT}
C {lab_pin.sym} 840 1330 0 1 {name=l88 lab=cc}
T {540 ohm, zero near 150 MHz} 900 1340 0 0 0.2 0.2 {}
T {reference filter} -60 1450 0 0 0.4 0.4 {}
L 4 -60 1490 2520 1490 {}
C {sg13g2_pr/rppd.sym} 0 1560 0 0 {name=RFIL w=1u l=50u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1530 0 1 {name=l89 lab=VREF}
C {lab_pin.sym} 0 1590 0 1 {name=l90 lab=vref_f}
T {13 kohm with CFIL, 26 ns. The bandgap overshoots to about 1.2 V for about 20 ns after bias_en, and the tap must not follow it once drv_en is up} 60 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1560 0 0 {name=CFIL model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 420 1530 0 1 {name=l91 lab=vref_f}
C {lab_pin.sym} 420 1590 0 1 {name=l92 lab=VSS}
L 4 -600 -330 2520 -330 {}
T {pq_vreg.sch   driver feed regulator, 0.75 V} -600 -310 0 0 0.5 0.5 {}
L 4 -600 -250 2520 -250 {}
