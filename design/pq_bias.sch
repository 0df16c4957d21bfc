v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 80 0 0 {name=p3 lab=IREF}
C {ipin.sym} -600 120 0 0 {name=p4 lab=BIAS_EN}
C {ipin.sym} -600 160 0 0 {name=p5 lab=DRV_EN}
C {ipin.sym} -600 200 0 0 {name=p6 lab=PA_EN}
C {ipin.sym} -600 240 0 0 {name=p7 lab=FAST}
C {ipin.sym} -600 280 0 0 {name=p8 lab=HALF_EN}
C {opin.sym} -600 320 0 0 {name=p9 lab=VG_DRV}
C {opin.sym} -600 360 0 0 {name=p10 lab=VG_OUT}
C {opin.sym} -600 400 0 0 {name=p11 lab=VG_OFF}
C {opin.sym} -600 440 0 0 {name=p12 lab=VREF}
C {opin.sym} -600 480 0 0 {name=p13 lab=IB_VREG}
C {opin.sym} -600 520 0 0 {name=p14 lab=DRV_ON}
C {opin.sym} -600 560 0 0 {name=p15 lab=DRV_CLAMP}
C {opin.sym} -600 600 0 0 {name=p16 lab=PA_CLAMP}
C {opin.sym} -600 640 0 0 {name=p17 lab=TUNE}
C {opin.sym} -600 680 0 0 {name=p18 lab=TUNE_B}
T {enable receivers} -60 -110 0 0 0.4 0.4 {}
L 4 -60 -70 2520 -70 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MIBn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=bias_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=BIAS_EN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {enable receivers, minimum drive} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MIBp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 440 30 0 1 {name=l6 lab=bias_n}
C {lab_pin.sym} 400 0 0 0 {name=l7 lab=BIAS_EN}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MIDn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=drv_n}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=DRV_EN}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MIDp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1280 30 0 1 {name=l14 lab=drv_n}
C {lab_pin.sym} 1240 0 0 0 {name=l15 lab=DRV_EN}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MIPn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=pa_n}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=PA_EN}
C {lab_pin.sym} 1700 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MIPp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 2120 30 0 1 {name=l22 lab=pa_n}
C {lab_pin.sym} 2080 0 0 0 {name=l23 lab=PA_EN}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MIFn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=fast_n}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=FAST}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 260 0 0 {name=MIFp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 440 290 0 1 {name=l30 lab=fast_n}
C {lab_pin.sym} 400 260 0 0 {name=l31 lab=FAST}
C {lab_pin.sym} 440 260 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 260 0 0 {name=MIBBn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l33 lab=bias_on}
C {lab_pin.sym} 820 260 0 0 {name=l34 lab=bias_n}
C {lab_pin.sym} 860 290 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 860 260 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 260 0 0 {name=MIBBp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1280 290 0 1 {name=l38 lab=bias_on}
C {lab_pin.sym} 1240 260 0 0 {name=l39 lab=bias_n}
C {lab_pin.sym} 1280 260 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 260 0 0 {name=MNDna l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 230 0 1 {name=l41 lab=drv_on_i}
C {lab_pin.sym} 1660 260 0 0 {name=l42 lab=drv_n}
C {lab_pin.sym} 1700 290 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1700 260 0 1 {name=l44 lab=VSS}
T {driver step needs bias} 1740 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 260 0 0 {name=MNDnb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=l45 lab=drv_on_i}
C {lab_pin.sym} 2080 260 0 0 {name=l46 lab=bias_n}
C {lab_pin.sym} 2120 290 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 2120 260 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MNDpa l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 20 550 0 1 {name=l50 lab=mnd_m}
C {lab_pin.sym} -20 520 0 0 {name=l51 lab=drv_n}
C {lab_pin.sym} 20 520 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 520 0 0 {name=MNDpb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=l53 lab=mnd_m}
C {lab_pin.sym} 440 550 0 1 {name=l54 lab=drv_on_i}
C {lab_pin.sym} 400 520 0 0 {name=l55 lab=bias_n}
C {lab_pin.sym} 440 520 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 520 0 0 {name=MIDEn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 490 0 1 {name=l57 lab=drv_off}
C {lab_pin.sym} 820 520 0 0 {name=l58 lab=drv_on_i}
C {lab_pin.sym} 860 550 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 860 520 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 520 0 0 {name=MIDEp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 490 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1280 550 0 1 {name=l62 lab=drv_off}
C {lab_pin.sym} 1240 520 0 0 {name=l63 lab=drv_on_i}
C {lab_pin.sym} 1280 520 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 520 0 0 {name=MNPna l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 490 0 1 {name=l65 lab=pa_on}
C {lab_pin.sym} 1660 520 0 0 {name=l66 lab=pa_n}
C {lab_pin.sym} 1700 550 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1700 520 0 1 {name=l68 lab=VSS}
T {output step needs bias} 1740 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 520 0 0 {name=MNPnb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 490 0 1 {name=l69 lab=pa_on}
C {lab_pin.sym} 2080 520 0 0 {name=l70 lab=bias_n}
C {lab_pin.sym} 2120 550 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 2120 520 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MNPpa l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 20 810 0 1 {name=l74 lab=mnp_m}
C {lab_pin.sym} -20 780 0 0 {name=l75 lab=pa_n}
C {lab_pin.sym} 20 780 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 780 0 0 {name=MNPpb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 750 0 1 {name=l77 lab=mnp_m}
C {lab_pin.sym} 440 810 0 1 {name=l78 lab=pa_on}
C {lab_pin.sym} 400 780 0 0 {name=l79 lab=bias_n}
C {lab_pin.sym} 440 780 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 780 0 0 {name=MIPEn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 750 0 1 {name=l81 lab=pa_off}
C {lab_pin.sym} 820 780 0 0 {name=l82 lab=pa_on}
C {lab_pin.sym} 860 810 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 860 780 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 780 0 0 {name=MIPEp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 750 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1280 810 0 1 {name=l86 lab=pa_off}
C {lab_pin.sym} 1240 780 0 0 {name=l87 lab=pa_on}
C {lab_pin.sym} 1280 780 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 780 0 0 {name=MNFna l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 750 0 1 {name=l89 lab=fast_pa}
C {lab_pin.sym} 1660 780 0 0 {name=l90 lab=fast_n}
C {lab_pin.sym} 1700 810 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1700 780 0 1 {name=l92 lab=VSS}
T {fast charge of VG_OUT} 1740 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 780 0 0 {name=MNFnb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 750 0 1 {name=l93 lab=fast_pa}
C {lab_pin.sym} 2080 780 0 0 {name=l94 lab=pa_n}
C {lab_pin.sym} 2120 810 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2120 780 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MNFnc l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l97 lab=fast_pa}
C {lab_pin.sym} -20 1040 0 0 {name=l98 lab=bias_n}
C {lab_pin.sym} 20 1070 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 20 1040 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1040 0 0 {name=MNFpa l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1010 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 440 1070 0 1 {name=l102 lab=mnf_m1}
C {lab_pin.sym} 400 1040 0 0 {name=l103 lab=fast_n}
C {lab_pin.sym} 440 1040 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1040 0 0 {name=MNFpb l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1010 0 1 {name=l105 lab=mnf_m1}
C {lab_pin.sym} 860 1070 0 1 {name=l106 lab=mnf_m2}
C {lab_pin.sym} 820 1040 0 0 {name=l107 lab=pa_n}
C {lab_pin.sym} 860 1040 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1040 0 0 {name=MNFpc l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 1 {name=l109 lab=mnf_m2}
C {lab_pin.sym} 1280 1070 0 1 {name=l110 lab=fast_pa}
C {lab_pin.sym} 1240 1040 0 0 {name=l111 lab=bias_n}
C {lab_pin.sym} 1280 1040 0 1 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1040 0 0 {name=MIFPn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1010 0 1 {name=l113 lab=fast_pa_i}
C {lab_pin.sym} 1660 1040 0 0 {name=l114 lab=fast_pa}
C {lab_pin.sym} 1700 1070 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 1700 1040 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1040 0 0 {name=MIFPp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1010 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 2120 1070 0 1 {name=l118 lab=fast_pa_i}
C {lab_pin.sym} 2080 1040 0 0 {name=l119 lab=fast_pa}
C {lab_pin.sym} 2120 1040 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MIFQn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l121 lab=fast_pa_b}
C {lab_pin.sym} -20 1300 0 0 {name=l122 lab=fast_pa_i}
C {lab_pin.sym} 20 1330 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 20 1300 0 1 {name=l124 lab=VSS}
T {switch drivers} 60 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1300 0 0 {name=MIFQp l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1270 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 440 1330 0 1 {name=l126 lab=fast_pa_b}
C {lab_pin.sym} 400 1300 0 0 {name=l127 lab=fast_pa_i}
C {lab_pin.sym} 440 1300 0 1 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1300 0 0 {name=MIFRn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1270 0 1 {name=l129 lab=fast_pa_c}
C {lab_pin.sym} 820 1300 0 0 {name=l130 lab=fast_pa_i}
C {lab_pin.sym} 860 1330 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 860 1300 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1300 0 0 {name=MIFRp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1270 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 1280 1330 0 1 {name=l134 lab=fast_pa_c}
C {lab_pin.sym} 1240 1300 0 0 {name=l135 lab=fast_pa_i}
C {lab_pin.sym} 1280 1300 0 1 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1300 0 0 {name=MIFSn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1270 0 1 {name=l137 lab=fast_pa_n}
C {lab_pin.sym} 1660 1300 0 0 {name=l138 lab=fast_pa_c}
C {lab_pin.sym} 1700 1330 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 1700 1300 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1300 0 0 {name=MIFSp l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1270 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 2120 1330 0 1 {name=l142 lab=fast_pa_n}
C {lab_pin.sym} 2080 1300 0 0 {name=l143 lab=fast_pa_c}
C {lab_pin.sym} 2120 1300 0 1 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=MIDOn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l145 lab=DRV_ON}
C {lab_pin.sym} -20 1560 0 0 {name=l146 lab=drv_off}
C {lab_pin.sym} 20 1590 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 20 1560 0 1 {name=l148 lab=VSS}
T {drives pq_vreg EN} 60 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1560 0 0 {name=MIDOp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1530 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} 440 1590 0 1 {name=l150 lab=DRV_ON}
C {lab_pin.sym} 400 1560 0 0 {name=l151 lab=drv_off}
C {lab_pin.sym} 440 1560 0 1 {name=l152 lab=VDD}
T {clamp drivers} -60 1710 0 0 0.4 0.4 {}
L 4 -60 1750 2520 1750 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=MPCD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 20 1850 0 1 {name=l154 lab=drv_clamp_r}
C {lab_pin.sym} -20 1820 0 0 {name=l155 lab=drv_on_i}
C {lab_pin.sym} 20 1820 0 1 {name=l156 lab=VDD}
T {rises through RDC, so the driver current stops over a few ns} 60 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 1820 0 0 {name=RDC w=1u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1790 0 1 {name=l157 lab=drv_clamp_r}
C {lab_pin.sym} 420 1850 0 1 {name=l158 lab=DRV_CLAMP}
T {10 kohm} 480 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1820 0 0 {name=CDC model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 840 1790 0 1 {name=l159 lab=DRV_CLAMP}
C {lab_pin.sym} 840 1850 0 1 {name=l160 lab=VSS}
T {0.3 pF} 900 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1820 0 0 {name=MNCD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1790 0 1 {name=l161 lab=DRV_CLAMP}
C {lab_pin.sym} 1240 1820 0 0 {name=l162 lab=drv_on_i}
C {lab_pin.sym} 1280 1850 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 1280 1820 0 1 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1820 0 0 {name=MPCP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1790 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} 1700 1850 0 1 {name=l166 lab=pa_clamp_r}
C {lab_pin.sym} 1660 1820 0 0 {name=l167 lab=pa_on}
C {lab_pin.sym} 1700 1820 0 1 {name=l168 lab=VDD}
T {rises through RPC into CPC} 1740 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 1820 0 0 {name=RPC w=1u l=19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1790 0 1 {name=l169 lab=pa_clamp_r}
C {lab_pin.sym} 2100 1850 0 1 {name=l170 lab=PA_CLAMP}
T {5 kohm, rise over 5 ns or more} 2160 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2080 0 0 {name=CPC model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2050 0 1 {name=l171 lab=PA_CLAMP}
C {lab_pin.sym} 0 2110 0 1 {name=l172 lab=VSS}
T {0.6 pF plus eight clamp gates} 60 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2080 0 0 {name=MNCP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2050 0 1 {name=l173 lab=PA_CLAMP}
C {lab_pin.sym} 400 2080 0 0 {name=l174 lab=pa_on}
C {lab_pin.sym} 440 2110 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 440 2080 0 1 {name=l176 lab=VSS}
T {clamp release, fast} 480 2120 0 0 0.2 0.2 {}
T {reference mirror} -60 2230 0 0 0.4 0.4 {}
L 4 -60 2270 2520 2270 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2340 0 0 {name=MNOFF l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 1 {name=l177 lab=IREF}
C {lab_pin.sym} -20 2340 0 0 {name=l178 lab=bias_n}
C {lab_pin.sym} 20 2370 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 20 2340 0 1 {name=l180 lab=VSS}
T {sinks IREF in power-down} 60 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2340 0 0 {name=MNOFB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2310 0 1 {name=l181 lab=nbias}
C {lab_pin.sym} 400 2340 0 0 {name=l182 lab=bias_n}
C {lab_pin.sym} 440 2370 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 440 2340 0 1 {name=l184 lab=VSS}
C {sg13g2_pr/rppd.sym} 840 2340 0 0 {name=RC w=1u l=19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 2310 0 1 {name=l185 lab=IREF}
C {lab_pin.sym} 840 2370 0 1 {name=l186 lab=nbias}
T {5 kohm, cascode gate above mirror gate} 900 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2340 0 0 {name=MNC0 l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2310 0 1 {name=l187 lab=nbias}
C {lab_pin.sym} 1240 2340 0 0 {name=l188 lab=IREF}
C {lab_pin.sym} 1280 2370 0 1 {name=l189 lab=nx0}
C {lab_pin.sym} 1280 2340 0 1 {name=l190 lab=VSS}
T {input cascode, 50 uA} 1320 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2340 0 0 {name=MN0 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2310 0 1 {name=l191 lab=nx0}
C {lab_pin.sym} 1660 2340 0 0 {name=l192 lab=nbias}
C {lab_pin.sym} 1700 2370 0 1 {name=l193 lab=VSS}
C {lab_pin.sym} 1700 2340 0 1 {name=l194 lab=VSS}
T {input, 5 uA/um} 1740 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2600 0 0 {name=MN2 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2570 0 1 {name=l203 lab=nx2}
C {lab_pin.sym} 400 2600 0 0 {name=l204 lab=nbias}
C {lab_pin.sym} 440 2630 0 1 {name=l205 lab=VSS}
C {lab_pin.sym} 440 2600 0 1 {name=l206 lab=VSS}
T {25 uA to bias line} 480 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2600 0 0 {name=MNC2 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2570 0 1 {name=l207 lab=pbias}
C {lab_pin.sym} 820 2600 0 0 {name=l208 lab=IREF}
C {lab_pin.sym} 860 2630 0 1 {name=l209 lab=nx2}
C {lab_pin.sym} 860 2600 0 1 {name=l210 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2600 0 0 {name=MN4 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2570 0 1 {name=l211 lab=nx4}
C {lab_pin.sym} 1240 2600 0 0 {name=l212 lab=nbias}
C {lab_pin.sym} 1280 2630 0 1 {name=l213 lab=VSS}
C {lab_pin.sym} 1280 2600 0 1 {name=l214 lab=VSS}
T {25 uA to output bias line} 1320 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2600 0 0 {name=MNC4 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2570 0 1 {name=l215 lab=pout}
C {lab_pin.sym} 1660 2600 0 0 {name=l216 lab=IREF}
C {lab_pin.sym} 1700 2630 0 1 {name=l217 lab=nx4}
C {lab_pin.sym} 1700 2600 0 1 {name=l218 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2600 0 0 {name=MN3 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2570 0 1 {name=l219 lab=nx3}
C {lab_pin.sym} 2080 2600 0 0 {name=l220 lab=nbias}
C {lab_pin.sym} 2120 2630 0 1 {name=l221 lab=VSS}
C {lab_pin.sym} 2120 2600 0 1 {name=l222 lab=VSS}
T {50 uA to fast-charge line} 2160 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2860 0 0 {name=MNC3 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2830 0 1 {name=l223 lab=pfast}
C {lab_pin.sym} -20 2860 0 0 {name=l224 lab=IREF}
C {lab_pin.sym} 20 2890 0 1 {name=l225 lab=nx3}
C {lab_pin.sym} 20 2860 0 1 {name=l226 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2860 0 0 {name=MNX2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2830 0 1 {name=l404 lab=nx2}
C {lab_pin.sym} 820 2860 0 0 {name=l405 lab=bias_n}
C {lab_pin.sym} 860 2890 0 1 {name=l406 lab=VSS}
C {lab_pin.sym} 860 2860 0 1 {name=l407 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2860 0 0 {name=MNX4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2830 0 1 {name=l408 lab=nx4}
C {lab_pin.sym} 1240 2860 0 0 {name=l409 lab=bias_n}
C {lab_pin.sym} 1280 2890 0 1 {name=l410 lab=VSS}
C {lab_pin.sym} 1280 2860 0 1 {name=l411 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2860 0 0 {name=MNX3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2830 0 1 {name=l412 lab=nx3}
C {lab_pin.sym} 1660 2860 0 0 {name=l413 lab=bias_n}
C {lab_pin.sym} 1700 2890 0 1 {name=l414 lab=VSS}
C {lab_pin.sym} 1700 2860 0 1 {name=l415 lab=VSS}
T {hold the cascode sources at VSS in power-down. Left floating, they were pulled below VSS by the falling cascode gates, and the cascodes then saw VDD plus that dip} 480 2900 0 0 0.2 0.2 {}
T {PMOS bias lines} -60 3010 0 0 0.4 0.4 {}
L 4 -60 3050 2520 3050 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3120 0 0 {name=MPB0 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 3090 0 1 {name=l239 lab=VDD}
C {lab_pin.sym} 1280 3150 0 1 {name=l240 lab=pbias}
C {lab_pin.sym} 1240 3120 0 0 {name=l241 lab=pbias}
C {lab_pin.sym} 1280 3120 0 1 {name=l242 lab=VDD}
T {bias line, 25 uA at 3 uA/um} 1320 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 3120 0 0 {name=MPBU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 3090 0 1 {name=l243 lab=VDD}
C {lab_pin.sym} 1700 3150 0 1 {name=l244 lab=pbias}
C {lab_pin.sym} 1660 3120 0 0 {name=l245 lab=bias_on}
C {lab_pin.sym} 1700 3120 0 1 {name=l246 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 2100 3120 0 0 {name=CPB model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 3090 0 1 {name=l247 lab=VDD}
C {lab_pin.sym} 2100 3150 0 1 {name=l248 lab=pbias}
T {holds the line when switches close} 2160 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3380 0 0 {name=MPP0 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3350 0 1 {name=l249 lab=VDD}
C {lab_pin.sym} 20 3410 0 1 {name=l250 lab=pout}
C {lab_pin.sym} -20 3380 0 0 {name=l251 lab=pout}
C {lab_pin.sym} 20 3380 0 1 {name=l252 lab=VDD}
T {output bias line, 25 uA} 60 3420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3380 0 0 {name=MPPU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3350 0 1 {name=l253 lab=VDD}
C {lab_pin.sym} 440 3410 0 1 {name=l254 lab=pout}
C {lab_pin.sym} 400 3380 0 0 {name=l255 lab=bias_on}
C {lab_pin.sym} 440 3380 0 1 {name=l256 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 840 3380 0 0 {name=CPP model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 840 3350 0 1 {name=l257 lab=VDD}
C {lab_pin.sym} 840 3410 0 1 {name=l258 lab=pout}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3380 0 0 {name=MPF0 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 3350 0 1 {name=l259 lab=VDD}
C {lab_pin.sym} 1280 3410 0 1 {name=l260 lab=pfast}
C {lab_pin.sym} 1240 3380 0 0 {name=l261 lab=pfast}
C {lab_pin.sym} 1280 3380 0 1 {name=l262 lab=VDD}
T {fast-charge line, 50 uA} 1320 3420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 3380 0 0 {name=MPFU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 3350 0 1 {name=l263 lab=VDD}
C {lab_pin.sym} 1700 3410 0 1 {name=l264 lab=pfast}
C {lab_pin.sym} 1660 3380 0 0 {name=l265 lab=bias_on}
C {lab_pin.sym} 1700 3380 0 1 {name=l266 lab=VDD}
T {reference voltage} -60 3530 0 0 0.4 0.4 {}
L 4 -60 3570 2520 3570 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3640 0 0 {name=MPGA l=2u w=128u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3610 0 1 {name=l501 lab=VDD}
C {lab_pin.sym} -20 3640 0 0 {name=l502 lab=mirror_g}
C {lab_pin.sym} 20 3670 0 1 {name=l503 lab=diode_a}
C {lab_pin.sym} 20 3640 0 1 {name=l504 lab=VDD}
T {bandgap mirror, 54 uA a branch. Large for 0.14 mV of threshold mismatch, because a mismatch between the branches lands on QGB alone} 60 3680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3640 0 0 {name=MPGB l=2u w=128u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3610 0 1 {name=l505 lab=VDD}
C {lab_pin.sym} 400 3640 0 0 {name=l506 lab=mirror_g}
C {lab_pin.sym} 440 3670 0 1 {name=l507 lab=diode_b}
C {lab_pin.sym} 440 3640 0 1 {name=l508 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 3640 0 0 {name=MPGC l=2u w=128u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 3610 0 1 {name=l509 lab=VDD}
C {lab_pin.sym} 820 3640 0 0 {name=l510 lab=mirror_g}
C {lab_pin.sym} 860 3670 0 1 {name=l511 lab=VREF}
C {lab_pin.sym} 860 3640 0 1 {name=l512 lab=VDD}
T {output branch} 900 3680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3640 0 0 {name=MPGU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 3610 0 1 {name=l513 lab=VDD}
C {lab_pin.sym} 1240 3640 0 0 {name=l514 lab=bias_on}
C {lab_pin.sym} 1280 3670 0 1 {name=l515 lab=mirror_g}
C {lab_pin.sym} 1280 3640 0 1 {name=l516 lab=VDD}
T {holds the mirror off in power-down} 1320 3680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 3640 0 0 {name=MPGL l=2u w=42u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 3610 0 1 {name=l517 lab=VDD}
C {lab_pin.sym} 1660 3640 0 0 {name=l518 lab=amp_d}
C {lab_pin.sym} 1700 3670 0 1 {name=l519 lab=amp_d}
C {lab_pin.sym} 1700 3640 0 1 {name=l520 lab=VDD}
T {amplifier load at the mirror current density, so the output rests at the mirror gate voltage} 1740 3680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3640 0 0 {name=MPGO l=2u w=42u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 3610 0 1 {name=l521 lab=VDD}
C {lab_pin.sym} 2080 3640 0 0 {name=l522 lab=amp_d}
C {lab_pin.sym} 2120 3670 0 1 {name=l523 lab=mirror_g}
C {lab_pin.sym} 2120 3640 0 1 {name=l524 lab=VDD}
C {sg13g2_pr/npn13G2.sym} 0 3900 0 0 {name=QGA[3:0] model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 3870 0 1 {name=l525 lab=diode_a}
C {lab_pin.sym} -20 3900 0 0 {name=l526 lab=diode_a}
C {lab_pin.sym} 20 3930 0 1 {name=l527 lab=VSS}
C {lab_pin.sym} 20 3900 0 1 {name=l528 lab=VSS}
T {four units of two emitters, each its own mismatch draw in the kit model. Every instance adds a thermal node, so the count is held down} 60 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 3900 0 0 {name=QGB[15:0] model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 440 3870 0 1 {name=l529 lab=diode_n}
C {lab_pin.sym} 400 3900 0 0 {name=l530 lab=diode_n}
C {lab_pin.sym} 440 3930 0 1 {name=l531 lab=VSS}
C {lab_pin.sym} 440 3900 0 1 {name=l532 lab=VSS}
T {sixteen units of ten emitters, N = 20} 480 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 3900 0 0 {name=RGP w=2u l=30.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 3870 0 1 {name=l533 lab=diode_b}
C {lab_pin.sym} 840 3930 0 1 {name=l534 lab=diode_n}
T {3.9 kohm, 20 uA from VT ln 20} 900 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 3900 0 0 {name=RGA w=2u l=150u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 3870 0 1 {name=l535 lab=diode_a}
C {lab_pin.sym} 1260 3930 0 1 {name=l536 lab=VSS}
T {19.5 kohm, Vbe/R cancels the slope of RGP} 1320 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 3900 0 0 {name=RGB w=2u l=150u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 3870 0 1 {name=l537 lab=diode_b}
C {lab_pin.sym} 1680 3930 0 1 {name=l538 lab=VSS}
C {sg13g2_pr/rppd.sym} 2100 3900 0 0 {name=RREF w=2u l=104.7u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 3870 0 1 {name=l539 lab=VREF}
C {lab_pin.sym} 2100 3930 0 1 {name=l540 lab=VSS}
T {13.6 kohm, sets VREF} 2160 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4160 0 0 {name=MNGP l=2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4130 0 1 {name=l541 lab=amp_d}
C {lab_pin.sym} -20 4160 0 0 {name=l542 lab=diode_b}
C {lab_pin.sym} 20 4190 0 1 {name=l543 lab=amp_tail}
C {lab_pin.sym} 20 4160 0 1 {name=l544 lab=VSS}
T {input pair for 0.6 mV of offset (one sigma), which VREF sees about four times over. Its gate capacitance on diode_b sets the second pole} 60 4200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 4160 0 0 {name=MNGM l=2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 4130 0 1 {name=l545 lab=mirror_g}
C {lab_pin.sym} 400 4160 0 0 {name=l546 lab=diode_a}
C {lab_pin.sym} 440 4190 0 1 {name=l547 lab=amp_tail}
C {lab_pin.sym} 440 4160 0 1 {name=l548 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 4160 0 0 {name=MNGT l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 4130 0 1 {name=l549 lab=amp_tail}
C {lab_pin.sym} 820 4160 0 0 {name=l550 lab=nbias}
C {lab_pin.sym} 860 4190 0 1 {name=l551 lab=VSS}
C {lab_pin.sym} 860 4160 0 1 {name=l552 lab=VSS}
T {tail 40 uA} 900 4200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 4160 0 0 {name=CREF model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 4130 0 1 {name=l553 lab=VREF}
C {lab_pin.sym} 1260 4190 0 1 {name=l554 lab=VSS}
T {absorbs the error amplifier input charge} 1320 4200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 4160 0 0 {name=MNRF0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 4130 0 1 {name=l555 lab=VREF}
C {lab_pin.sym} 1660 4160 0 0 {name=l556 lab=bias_n}
C {lab_pin.sym} 1700 4190 0 1 {name=l557 lab=VSS}
C {lab_pin.sym} 1700 4160 0 1 {name=l558 lab=VSS}
T {VREF at VSS in power-down} 1740 4200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4420 0 0 {name=MPGS l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4390 0 1 {name=l559 lab=VDD}
C {lab_pin.sym} -20 4420 0 0 {name=l560 lab=mirror_g}
C {lab_pin.sym} 20 4450 0 1 {name=l561 lab=start_r}
C {lab_pin.sym} 20 4420 0 1 {name=l562 lab=VDD}
T {replica, an eighth of a mirror branch} 60 4460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 4420 0 0 {name=MNGR l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 4390 0 1 {name=l563 lab=start_r}
C {lab_pin.sym} 400 4420 0 0 {name=l564 lab=start_r}
C {lab_pin.sym} 440 4450 0 1 {name=l565 lab=VSS}
C {lab_pin.sym} 440 4420 0 1 {name=l566 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 4420 0 0 {name=MNGQ l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 4390 0 1 {name=l567 lab=start_d}
C {lab_pin.sym} 820 4420 0 0 {name=l568 lab=start_r}
C {lab_pin.sym} 860 4450 0 1 {name=l569 lab=VSS}
C {lab_pin.sym} 860 4420 0 1 {name=l570 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 4420 0 0 {name=MPGQ l=1u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 4390 0 1 {name=l571 lab=VDD}
C {lab_pin.sym} 1240 4420 0 0 {name=l572 lab=start_p}
C {lab_pin.sym} 1280 4450 0 1 {name=l573 lab=start_d}
C {lab_pin.sym} 1280 4420 0 1 {name=l574 lab=VDD}
T {3.7 uA, some 55 % of the replica current. Only the shortfall reaches MNGD} 1320 4460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 4420 0 0 {name=MNGD l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 4390 0 1 {name=l575 lab=start_d}
C {lab_pin.sym} 1660 4420 0 0 {name=l576 lab=start_d}
C {lab_pin.sym} 1700 4450 0 1 {name=l577 lab=VSS}
C {lab_pin.sym} 1700 4420 0 1 {name=l578 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 4420 0 0 {name=MNGU l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 4390 0 1 {name=l579 lab=mirror_g}
C {lab_pin.sym} 2080 4420 0 0 {name=l580 lab=start_d}
C {lab_pin.sym} 2120 4450 0 1 {name=l581 lab=VSS}
C {lab_pin.sym} 2120 4420 0 1 {name=l582 lab=VSS}
T {twenty times the shortfall pulls the mirror gate down. Long, because its leakage at lv ff and 85 C pulled VREF up by 30 mV when it was short} 2160 4460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4680 0 0 {name=MNGN l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4650 0 1 {name=l583 lab=start_p}
C {lab_pin.sym} -20 4680 0 0 {name=l584 lab=nbias}
C {lab_pin.sym} 20 4710 0 1 {name=l585 lab=VSS}
C {lab_pin.sym} 20 4680 0 1 {name=l586 lab=VSS}
T {10 uA from nbias. The pbias line starts too late for this} 60 4720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 4680 0 0 {name=MPGN l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 4650 0 1 {name=l587 lab=VDD}
C {lab_pin.sym} 400 4680 0 0 {name=l588 lab=start_p}
C {lab_pin.sym} 440 4710 0 1 {name=l589 lab=start_p}
C {lab_pin.sym} 440 4680 0 1 {name=l590 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 4680 0 0 {name=MPGP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 4650 0 1 {name=l591 lab=VDD}
C {lab_pin.sym} 820 4680 0 0 {name=l592 lab=bias_on}
C {lab_pin.sym} 860 4710 0 1 {name=l593 lab=start_p}
C {lab_pin.sym} 860 4680 0 1 {name=l594 lab=VDD}
T {holds MPGQ off in power-down} 900 4720 0 0 0.2 0.2 {}
T {driver gate bias} -60 4830 0 0 0.4 0.4 {}
L 4 -60 4870 2520 4870 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4940 0 0 {name=MPD l=0.5u w=53.2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4910 0 1 {name=l311 lab=VDD}
C {lab_pin.sym} 20 4970 0 1 {name=l312 lab=vgd_s}
C {lab_pin.sym} -20 4940 0 0 {name=l313 lab=pbias}
C {lab_pin.sym} 20 4940 0 1 {name=l314 lab=VDD}
T {166 uA} 60 4980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 4940 0 0 {name=MPDS l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 4910 0 1 {name=l315 lab=vgd_s}
C {lab_pin.sym} 440 4970 0 1 {name=l316 lab=VG_DRV}
C {lab_pin.sym} 400 4940 0 0 {name=l317 lab=drv_off}
C {lab_pin.sym} 440 4940 0 1 {name=l318 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 4940 0 0 {name=MNDD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 4910 0 1 {name=l319 lab=vgd_s}
C {lab_pin.sym} 820 4940 0 0 {name=l320 lab=drv_off}
C {lab_pin.sym} 860 4970 0 1 {name=l321 lab=VSS}
C {lab_pin.sym} 860 4940 0 1 {name=l322 lab=VSS}
T {dumps the current while off, so MPD stays saturated} 900 4980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 4940 0 0 {name=MRD l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 4910 0 1 {name=l323 lab=VG_DRV}
C {lab_pin.sym} 1240 4940 0 0 {name=l324 lab=VG_DRV}
C {lab_pin.sym} 1280 4970 0 1 {name=l325 lab=VSS}
C {lab_pin.sym} 1280 4940 0 1 {name=l326 lab=VSS}
T {replica, one 4 um finger of the driver at 40 uA/um. The finger width matches the driver, because the current a micrometre falls for narrower fingers} 1320 4980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 4940 0 0 {name=MND0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 4910 0 1 {name=l327 lab=VG_DRV}
C {lab_pin.sym} 1660 4940 0 0 {name=l328 lab=drv_off}
C {lab_pin.sym} 1700 4970 0 1 {name=l329 lab=VSS}
C {lab_pin.sym} 1700 4940 0 1 {name=l330 lab=VSS}
T {power-down clamp} 1740 4980 0 0 0.2 0.2 {}
T {output gate bias} -60 5090 0 0 0.4 0.4 {}
L 4 -60 5130 2520 5130 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5200 0 0 {name=MPO l=0.5u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5170 0 1 {name=l331 lab=VDD}
C {lab_pin.sym} 20 5230 0 1 {name=l332 lab=vgo_s}
C {lab_pin.sym} -20 5200 0 0 {name=l333 lab=pout}
C {lab_pin.sym} 20 5200 0 1 {name=l334 lab=VDD}
T {200 uA} 60 5240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 5200 0 0 {name=MPOS l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 5170 0 1 {name=l335 lab=vgo_s}
C {lab_pin.sym} 440 5230 0 1 {name=l336 lab=VG_OUT}
C {lab_pin.sym} 400 5200 0 0 {name=l337 lab=pa_off}
C {lab_pin.sym} 440 5200 0 1 {name=l338 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 5200 0 0 {name=MNOD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 5170 0 1 {name=l339 lab=vgo_s}
C {lab_pin.sym} 820 5200 0 0 {name=l340 lab=pa_off}
C {lab_pin.sym} 860 5230 0 1 {name=l341 lab=VSS}
C {lab_pin.sym} 860 5200 0 1 {name=l342 lab=VSS}
T {dumps the current while off} 900 5240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 5200 0 0 {name=MRO l=0.45u w=50u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 5170 0 1 {name=l343 lab=VG_OUT}
C {lab_pin.sym} 1240 5200 0 0 {name=l344 lab=VG_OUT}
C {lab_pin.sym} 1280 5230 0 1 {name=l345 lab=VSS}
C {lab_pin.sym} 1280 5200 0 1 {name=l346 lab=VSS}
T {replica of the 480 um output device in 5 um fingers, 1:9.6. Sized for 2 mA a device at typ with the drains at VDD} 1320 5240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 5200 0 0 {name=MNO0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 5170 0 1 {name=l347 lab=VG_OUT}
C {lab_pin.sym} 1660 5200 0 0 {name=l348 lab=PA_CLAMP}
C {lab_pin.sym} 1700 5230 0 1 {name=l349 lab=VSS}
C {lab_pin.sym} 1700 5200 0 1 {name=l350 lab=VSS}
T {follows the slow PA_CLAMP} 1740 5240 0 0 0.2 0.2 {}
T {output gate fast charge} -60 5350 0 0 0.4 0.4 {}
L 4 -60 5390 2520 5390 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5460 0 0 {name=MPF l=0.5u w=512u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5430 0 1 {name=l351 lab=VDD}
C {lab_pin.sym} 20 5490 0 1 {name=l352 lab=vgf_s}
C {lab_pin.sym} -20 5460 0 0 {name=l353 lab=pfast}
C {lab_pin.sym} 20 5460 0 1 {name=l354 lab=VDD}
T {1.6 mA, 32 times the line} 60 5500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 5460 0 0 {name=MPFS l=0.13u w=128u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 5430 0 1 {name=l355 lab=vgf_s}
C {lab_pin.sym} 440 5490 0 1 {name=l356 lab=vgf_d}
C {lab_pin.sym} 400 5460 0 0 {name=l357 lab=fast_pa_n}
C {lab_pin.sym} 440 5460 0 1 {name=l358 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 5460 0 0 {name=MRF l=0.45u w=400u ng=80 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 5430 0 1 {name=l359 lab=vgf_d}
C {lab_pin.sym} 820 5460 0 0 {name=l360 lab=vgf_d}
C {lab_pin.sym} 860 5490 0 1 {name=l361 lab=VSS}
C {lab_pin.sym} 860 5460 0 1 {name=l362 lab=VSS}
T {8 times MRO, same current density} 900 5500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 5460 0 0 {name=MRSP l=0.13u w=256u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 5430 0 1 {name=l363 lab=vgf_d}
C {lab_pin.sym} 1280 5490 0 1 {name=l364 lab=VG_OUT}
C {lab_pin.sym} 1240 5460 0 0 {name=l365 lab=fast_pa_n}
C {lab_pin.sym} 1280 5460 0 1 {name=l366 lab=VDD}
T {VG_OUT follows vgf_d, no current once it has arrived} 1320 5500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 5460 0 0 {name=MRSN l=0.13u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 5430 0 1 {name=l367 lab=VG_OUT}
C {lab_pin.sym} 1660 5460 0 0 {name=l368 lab=fast_pa_b}
C {lab_pin.sym} 1700 5490 0 1 {name=l369 lab=vgf_d}
C {lab_pin.sym} 1700 5460 0 1 {name=l370 lab=VSS}
T {regulator bias current} -60 5610 0 0 0.4 0.4 {}
L 4 -60 5650 2520 5650 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5720 0 0 {name=MPI l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5690 0 1 {name=l371 lab=VDD}
C {lab_pin.sym} 20 5750 0 1 {name=l372 lab=ib_s}
C {lab_pin.sym} -20 5720 0 0 {name=l373 lab=pbias}
C {lab_pin.sym} 20 5720 0 1 {name=l374 lab=VDD}
T {25 uA} 60 5760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 5720 0 0 {name=MPIS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 5690 0 1 {name=l375 lab=ib_s}
C {lab_pin.sym} 440 5750 0 1 {name=l376 lab=IB_VREG}
C {lab_pin.sym} 400 5720 0 0 {name=l377 lab=drv_off}
C {lab_pin.sym} 440 5720 0 1 {name=l378 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 5720 0 0 {name=MNID l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 5690 0 1 {name=l379 lab=ib_s}
C {lab_pin.sym} 820 5720 0 0 {name=l380 lab=drv_off}
C {lab_pin.sym} 860 5750 0 1 {name=l381 lab=VSS}
C {lab_pin.sym} 860 5720 0 1 {name=l382 lab=VSS}
T {dumps the current while off} 900 5760 0 0 0.2 0.2 {}
T {half-power mode} -60 5870 0 0 0.4 0.4 {}
L 4 -60 5910 2520 5910 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5980 0 0 {name=MIHn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5950 0 1 {name=l601 lab=half_n}
C {lab_pin.sym} -20 5980 0 0 {name=l602 lab=HALF_EN}
C {lab_pin.sym} 20 6010 0 1 {name=l603 lab=VSS}
C {lab_pin.sym} 20 5980 0 1 {name=l604 lab=VSS}
T {mode receiver; it also drives MGON's gate, whose channel carries the taps' ripple, so it is four times the minimum to hold half_n within the rating above VDD} 60 6020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 5980 0 0 {name=MIHp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 5950 0 1 {name=l605 lab=VDD}
C {lab_pin.sym} 400 5980 0 0 {name=l606 lab=HALF_EN}
C {lab_pin.sym} 440 6010 0 1 {name=l607 lab=half_n}
C {lab_pin.sym} 440 5980 0 1 {name=l608 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 5980 0 0 {name=MHOn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 5950 0 1 {name=l609 lab=half_on}
C {lab_pin.sym} 820 5980 0 0 {name=l610 lab=half_n}
C {lab_pin.sym} 860 6010 0 1 {name=l611 lab=VSS}
C {lab_pin.sym} 860 5980 0 1 {name=l612 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 5980 0 0 {name=MHOp l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 5950 0 1 {name=l613 lab=VDD}
C {lab_pin.sym} 1240 5980 0 0 {name=l614 lab=half_n}
C {lab_pin.sym} 1280 6010 0 1 {name=l615 lab=half_on}
C {lab_pin.sym} 1280 5980 0 1 {name=l616 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 5980 0 0 {name=MTIn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 5950 0 1 {name=l617 lab=tune_n}
C {lab_pin.sym} 1660 5980 0 0 {name=l618 lab=half_on}
C {lab_pin.sym} 1700 6010 0 1 {name=l619 lab=VSS}
C {lab_pin.sym} 1700 5980 0 1 {name=l620 lab=VSS}
T {switch gate drivers, wide enough that the switches' ripple on TUNE and TUNE_B stays off half_on and tune_n} 1740 6020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 5980 0 0 {name=MTIp l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 5950 0 1 {name=l621 lab=VDD}
C {lab_pin.sym} 2080 5980 0 0 {name=l622 lab=half_on}
C {lab_pin.sym} 2120 6010 0 1 {name=l623 lab=tune_n}
C {lab_pin.sym} 2120 5980 0 1 {name=l624 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6240 0 0 {name=MTUn l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 6210 0 1 {name=l625 lab=TUNE}
C {lab_pin.sym} -20 6240 0 0 {name=l626 lab=tune_n}
C {lab_pin.sym} 20 6270 0 1 {name=l627 lab=VSS}
C {lab_pin.sym} 20 6240 0 1 {name=l628 lab=VSS}
T {several pF of sg13_hv gates behind their series resistors, edges of about 2 ns} 60 6280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 6240 0 0 {name=MTUp l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 6210 0 1 {name=l629 lab=VDD}
C {lab_pin.sym} 400 6240 0 0 {name=l630 lab=tune_n}
C {lab_pin.sym} 440 6270 0 1 {name=l631 lab=TUNE}
C {lab_pin.sym} 440 6240 0 1 {name=l632 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 6240 0 0 {name=MTBn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 6210 0 1 {name=l633 lab=TUNE_B}
C {lab_pin.sym} 820 6240 0 0 {name=l634 lab=half_on}
C {lab_pin.sym} 860 6270 0 1 {name=l635 lab=VSS}
C {lab_pin.sym} 860 6240 0 1 {name=l636 lab=VSS}
T {floating-node bias through about 10 kohm, no DC load} 900 6280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 6240 0 0 {name=MTBp l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 6210 0 1 {name=l637 lab=VDD}
C {lab_pin.sym} 1240 6240 0 0 {name=l638 lab=half_on}
C {lab_pin.sym} 1280 6270 0 1 {name=l639 lab=TUNE_B}
C {lab_pin.sym} 1280 6240 0 1 {name=l640 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6500 0 0 {name=MGON l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 6470 0 1 {name=l641 lab=VG_OUT}
C {lab_pin.sym} -20 6500 0 0 {name=l642 lab=half_n}
C {lab_pin.sym} 20 6530 0 1 {name=l643 lab=VG_OFF}
C {lab_pin.sym} 20 6500 0 1 {name=l644 lab=VSS}
T {VG_OFF follows VG_OUT in full mode and in power-down. VG_OUT sits mid-rail, where both halves conduct weakly, so the gate is wide: VG_OFF and its 7.6 pF trail VG_OUT by under 1 ns at slow through the fast charge} 60 6540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 6500 0 0 {name=MGOP l=0.13u w=96u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 6470 0 1 {name=l645 lab=VG_OUT}
C {lab_pin.sym} 400 6500 0 0 {name=l646 lab=half_on}
C {lab_pin.sym} 440 6530 0 1 {name=l647 lab=VG_OFF}
C {lab_pin.sym} 440 6500 0 1 {name=l648 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 6500 0 0 {name=MGOC l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 6470 0 1 {name=l649 lab=VG_OFF}
C {lab_pin.sym} 820 6500 0 0 {name=l650 lab=half_on}
C {lab_pin.sym} 860 6530 0 1 {name=l651 lab=VSS}
C {lab_pin.sym} 860 6500 0 1 {name=l652 lab=VSS}
T {holds the off units' tap at VSS in half mode. Never on VG_OUT, which still biases units 1 and 3} 900 6540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 6500 0 0 {name=MHS l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 6470 0 1 {name=l653 lab=VG_DRV}
C {lab_pin.sym} 1240 6500 0 0 {name=l654 lab=half_on}
C {lab_pin.sym} 1280 6530 0 1 {name=l655 lab=vgd_h}
C {lab_pin.sym} 1280 6500 0 1 {name=l656 lab=VSS}
T {driver step, switch in the drain so that MRH keeps the replica current density} 1320 6540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 6500 0 0 {name=MRH l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 6470 0 1 {name=l657 lab=vgd_h}
C {lab_pin.sym} 1660 6500 0 0 {name=l658 lab=VG_DRV}
C {lab_pin.sym} 1700 6530 0 1 {name=l659 lab=VSS}
C {lab_pin.sym} 1700 6500 0 1 {name=l660 lab=VSS}
T {replica branch beside MRD in half mode. Its width w sets the step: the driver idles at about 4/(4 + w) of its full-mode current, so 8.7 mA against 13.0 mA at typ. At full drive the driver biases itself to about 20 mA at typ whatever w is, and a wider MRH took the driver's gate lower, past the lv rating's |Vgd| through the power-down from Psat (failure note 8.4)} 1740 6540 0 0 0.2 0.2 {}
L 4 -600 -330 2520 -330 {}
T {pq_bias.sch   bias mirror, reference and enable receivers} -600 -310 0 0 0.5 0.5 {}
L 4 -600 -250 2520 -250 {}
