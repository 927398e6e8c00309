v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Placed by tools/place_schematic.py} -200 -480 0 0 0.3 0.3 {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=iref}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=vcm}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=e1u}
C {ipin.sym} -200 -300 0 0 {name=p6 lab=e2u}
C {ipin.sym} -200 -280 0 0 {name=p7 lab=e1d}
C {ipin.sym} -200 -260 0 0 {name=p8 lab=e2d}
C {ipin.sym} -200 -240 0 0 {name=p9 lab=s}
C {opin.sym} -200 -220 0 0 {name=p10 lab=vout}
C {opin.sym} -200 -200 0 0 {name=p11 lab=vbn}
T {NMOS REFERENCE AND CASCODE BIAS} -60 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -260 0 0 {name=MREF model=sg13_lv_nmos spiceprefix=X l=2u w=20u ng=20 m=1}
C {lab_pin.sym} 20 -290 0 0 {name=l1 lab=ref_m}
C {lab_pin.sym} -20 -260 0 1 {name=l2 lab=iref}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 -260 0 0 {name=l4 lab=vss}
T {20 fingers of 0.1 uA in weak inversion, l=2u for output resistance} 90 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=CREF model=sg13_lv_nmos spiceprefix=X l=0.5u w=5u ng=20 m=1}
C {lab_pin.sym} 20 -150 0 0 {name=l5 lab=iref}
C {lab_pin.sym} -20 -120 0 1 {name=l6 lab=vcasn}
C {lab_pin.sym} 20 -90 0 0 {name=l7 lab=ref_m}
C {lab_pin.sym} 20 -120 0 0 {name=l8 lab=vss}
T {cascode fingers of 0.25u keep every source at the same density} 90 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=MLEG model=sg13_lv_nmos spiceprefix=X l=2u w=5u ng=5 m=1}
C {lab_pin.sym} 20 -10 0 0 {name=l9 lab=vcasp}
C {lab_pin.sym} -20 20 0 1 {name=l10 lab=iref}
C {lab_pin.sym} 20 50 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 20 0 0 {name=l12 lab=vss}
T {0.5 uA, uncascoded so the bias cannot rest at zero current} 90 10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=PDIODE model=sg13_lv_pmos spiceprefix=X l=4u w=0.5u ng=1 m=1}
C {lab_pin.sym} 20 190 0 0 {name=l13 lab=vcasp}
C {lab_pin.sym} -20 160 0 1 {name=l14 lab=vcasp}
C {lab_pin.sym} 20 130 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 20 160 0 0 {name=l16 lab=vdd}
T {narrow long diode sets vcasp one saturation voltage below the PMOS mirror} 90 150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=PCOPY model=sg13_lv_pmos spiceprefix=X l=4u w=0.5u ng=1 m=1}
C {lab_pin.sym} 20 330 0 0 {name=l17 lab=vcasn}
C {lab_pin.sym} -20 300 0 1 {name=l18 lab=vcasp}
C {lab_pin.sym} 20 270 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=vdd}
T {copy of PDIODE feeding the vcasn diode} 90 290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=NDIODE model=sg13_lv_nmos spiceprefix=X l=4u w=0.5u ng=1 m=1}
C {lab_pin.sym} 20 410 0 0 {name=l21 lab=vcasn}
C {lab_pin.sym} -20 440 0 1 {name=l22 lab=vcasn}
C {lab_pin.sym} 20 470 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 440 0 0 {name=l24 lab=vss}
T {narrow long diode puts the mirror drains at about 60 mV (3 kT/q) at -40 C} 90 430 0 0 0.25 0.25 {}
T {PMOS REFERENCE} -60 700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 860 0 0 {name=MPLEG model=sg13_lv_nmos spiceprefix=X l=2u w=10u ng=10 m=1}
C {lab_pin.sym} 20 830 0 0 {name=l25 lab=pleg_m}
C {lab_pin.sym} -20 860 0 1 {name=l26 lab=iref}
C {lab_pin.sym} 20 890 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 860 0 0 {name=l28 lab=vss}
T {10 fingers, 1 uA into the PMOS reference} 90 850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=CPLEG model=sg13_lv_nmos spiceprefix=X l=0.5u w=2.5u ng=10 m=1}
C {lab_pin.sym} 20 970 0 0 {name=l29 lab=pbias}
C {lab_pin.sym} -20 1000 0 1 {name=l30 lab=vcasn}
C {lab_pin.sym} 20 1030 0 0 {name=l31 lab=pleg_m}
C {lab_pin.sym} 20 1000 0 0 {name=l32 lab=vss}
T {cascode at the reference density} 90 990 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1140 0 0 {name=MPREF model=sg13_lv_pmos spiceprefix=X l=2u w=30u ng=10 m=1}
C {lab_pin.sym} 20 1170 0 0 {name=l33 lab=pref_m}
C {lab_pin.sym} -20 1140 0 1 {name=l34 lab=pbias}
C {lab_pin.sym} 20 1110 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 1140 0 0 {name=l36 lab=vdd}
T {10 fingers of 0.1 uA in weak inversion} 90 1130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -400 0 0 {name=CPREF model=sg13_lv_pmos spiceprefix=X l=0.5u w=5u ng=10 m=1}
C {lab_pin.sym} 580 -370 0 0 {name=l37 lab=pbias}
C {lab_pin.sym} 540 -400 0 1 {name=l38 lab=vcasp}
C {lab_pin.sym} 580 -430 0 0 {name=l39 lab=pref_m}
C {lab_pin.sym} 580 -400 0 0 {name=l40 lab=vdd}
T {cascode fingers of 0.5u} 650 -410 0 0 0.25 0.25 {}
T {DOWN SOURCES} 500 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 20 0 0 {name=MD1 model=sg13_lv_nmos spiceprefix=X l=2u w=15u ng=15 m=1}
C {lab_pin.sym} 580 -10 0 0 {name=l41 lab=down1_m}
C {lab_pin.sym} 540 20 0 1 {name=l42 lab=iref}
C {lab_pin.sym} 580 50 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 580 20 0 0 {name=l44 lab=vss}
T {15 fingers for 1.5 uA} 650 10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 160 0 0 {name=CD1 model=sg13_lv_nmos spiceprefix=X l=0.5u w=3.75u ng=15 m=1}
C {lab_pin.sym} 580 130 0 0 {name=l45 lab=down1_c}
C {lab_pin.sym} 540 160 0 1 {name=l46 lab=vcasn}
C {lab_pin.sym} 580 190 0 0 {name=l47 lab=down1_m}
C {lab_pin.sym} 580 160 0 0 {name=l48 lab=vss}
T {cascode at the reference density} 650 150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 300 0 0 {name=MD2 model=sg13_lv_nmos spiceprefix=X l=2u w=2u ng=2 m=1}
C {lab_pin.sym} 580 270 0 0 {name=l49 lab=down2_m}
C {lab_pin.sym} 540 300 0 1 {name=l50 lab=iref}
C {lab_pin.sym} 580 330 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 580 300 0 0 {name=l52 lab=vss}
T {2 fingers for 0.2 uA} 650 290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 440 0 0 {name=CD2 model=sg13_lv_nmos spiceprefix=X l=0.5u w=0.5u ng=1 m=1}
C {lab_pin.sym} 580 410 0 0 {name=l53 lab=down2_c}
C {lab_pin.sym} 540 440 0 1 {name=l54 lab=vcasn}
C {lab_pin.sym} 580 470 0 0 {name=l55 lab=down2_m}
C {lab_pin.sym} 580 440 0 0 {name=l56 lab=vss}
T {one small finger keeps the switched node light} 650 430 0 0 0.25 0.25 {}
T {UP SOURCES} 500 700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 860 0 0 {name=MU1 model=sg13_lv_pmos spiceprefix=X l=2u w=45u ng=15 m=1}
C {lab_pin.sym} 580 890 0 0 {name=l57 lab=up1_m}
C {lab_pin.sym} 540 860 0 1 {name=l58 lab=pbias}
C {lab_pin.sym} 580 830 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 580 860 0 0 {name=l60 lab=vdd}
T {15 fingers for 1.5 uA} 650 850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1000 0 0 {name=CU1 model=sg13_lv_pmos spiceprefix=X l=0.5u w=7.5u ng=15 m=1}
C {lab_pin.sym} 580 1030 0 0 {name=l61 lab=up1_c}
C {lab_pin.sym} 540 1000 0 1 {name=l62 lab=vcasp}
C {lab_pin.sym} 580 970 0 0 {name=l63 lab=up1_m}
C {lab_pin.sym} 580 1000 0 0 {name=l64 lab=vdd}
T {cascode at the reference density} 650 990 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1140 0 0 {name=MU2 model=sg13_lv_pmos spiceprefix=X l=2u w=6u ng=2 m=1}
C {lab_pin.sym} 580 1170 0 0 {name=l65 lab=up2_m}
C {lab_pin.sym} 540 1140 0 1 {name=l66 lab=pbias}
C {lab_pin.sym} 580 1110 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 580 1140 0 0 {name=l68 lab=vdd}
T {2 fingers for 0.2 uA} 650 1130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -400 0 0 {name=CU2 model=sg13_lv_pmos spiceprefix=X l=0.5u w=1u ng=1 m=1}
C {lab_pin.sym} 1140 -370 0 0 {name=l69 lab=up2_c}
C {lab_pin.sym} 1100 -400 0 1 {name=l70 lab=vcasp}
C {lab_pin.sym} 1140 -430 0 0 {name=l71 lab=up2_m}
C {lab_pin.sym} 1140 -400 0 0 {name=l72 lab=vdd}
T {one small finger keeps the switched node light} 1210 -410 0 0 0.25 0.25 {}
T {COMPARATOR BIAS} 1060 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 20 0 0 {name=MBIAS model=sg13_lv_pmos spiceprefix=X l=2u w=30u ng=10 m=1}
C {lab_pin.sym} 1140 50 0 0 {name=l73 lab=bias_m}
C {lab_pin.sym} 1100 20 0 1 {name=l74 lab=pbias}
C {lab_pin.sym} 1140 -10 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1140 20 0 0 {name=l76 lab=vdd}
T {10 fingers for 1 uA} 1210 10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 160 0 0 {name=CBIAS model=sg13_lv_pmos spiceprefix=X l=0.5u w=5u ng=10 m=1}
C {lab_pin.sym} 1140 190 0 0 {name=l77 lab=vbn}
C {lab_pin.sym} 1100 160 0 1 {name=l78 lab=vcasp}
C {lab_pin.sym} 1140 130 0 0 {name=l79 lab=bias_m}
C {lab_pin.sym} 1140 160 0 0 {name=l80 lab=vdd}
T {cascode at the reference density} 1210 150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 300 0 0 {name=NBIAS model=sg13_lv_nmos spiceprefix=X l=1u w=1u ng=1 m=1}
C {lab_pin.sym} 1140 270 0 0 {name=l81 lab=vbn}
C {lab_pin.sym} 1100 300 0 1 {name=l82 lab=vbn}
C {lab_pin.sym} 1140 330 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1140 300 0 0 {name=l84 lab=vss}
T {the size that defines vbn for the comparator tails} 1210 290 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1120 440 0 0 {name=CVBN model=cap_cmim spiceprefix=X w=31.6u l=31.6u m=1}
C {lab_pin.sym} 1120 410 0 0 {name=l85 lab=vbn}
C {lab_pin.sym} 1120 470 0 0 {name=l86 lab=vss}
T {1.5 pF holds vbn while the tails switch} 1210 430 0 0 0.25 0.25 {}
T {STEERING PAIRS AND DUMMIES} 1060 700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 860 0 0 {name=SOUTD1 model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.3u ng=1 m=1}
C {lab_pin.sym} 1140 830 0 0 {name=l87 lab=vout}
C {lab_pin.sym} 1100 860 0 1 {name=l88 lab=down1_on}
C {lab_pin.sym} 1140 890 0 0 {name=l89 lab=down1_c}
C {lab_pin.sym} 1140 860 0 0 {name=l90 lab=vss}
T {small drop at 1.5 uA with vout near vss} 1210 850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1000 0 0 {name=SDUMPD1 model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.3u ng=1 m=1}
C {lab_pin.sym} 1140 970 0 0 {name=l91 lab=vcm}
C {lab_pin.sym} 1100 1000 0 1 {name=l92 lab=down1_off}
C {lab_pin.sym} 1140 1030 0 0 {name=l93 lab=down1_c}
C {lab_pin.sym} 1140 1000 0 0 {name=l94 lab=vss}
T {same as SOUTD1} 1210 990 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1140 0 0 {name=DUMD1 model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.45u ng=1 m=1}
C {lab_pin.sym} 1140 1110 0 0 {name=l95 lab=vout}
C {lab_pin.sym} 1100 1140 0 1 {name=l96 lab=down1_off}
C {lab_pin.sym} 1140 1170 0 0 {name=l97 lab=vout}
C {lab_pin.sym} 1140 1140 0 0 {name=l98 lab=vss}
T {cancels SOUTD1 charge and the 2-gate turn-off delay} 1210 1130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -400 0 0 {name=SOUTD2 model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.25u ng=1 m=1}
C {lab_pin.sym} 1700 -430 0 0 {name=l99 lab=vout}
C {lab_pin.sym} 1660 -400 0 1 {name=l100 lab=down2_on}
C {lab_pin.sym} 1700 -370 0 0 {name=l101 lab=down2_c}
C {lab_pin.sym} 1700 -400 0 0 {name=l102 lab=vss}
T {small for charge, 0.2 uA needs little} 1770 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -260 0 0 {name=SDUMPD2 model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.15u ng=1 m=1}
C {lab_pin.sym} 1700 -290 0 0 {name=l103 lab=vcm}
C {lab_pin.sym} 1660 -260 0 1 {name=l104 lab=down2_off}
C {lab_pin.sym} 1700 -230 0 0 {name=l105 lab=down2_c}
C {lab_pin.sym} 1700 -260 0 0 {name=l106 lab=vss}
T {minimum, the dump side has no headroom need} 1770 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -120 0 0 {name=DUMD2 model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.15u ng=1 m=1}
C {lab_pin.sym} 1700 -150 0 0 {name=l107 lab=vout}
C {lab_pin.sym} 1660 -120 0 1 {name=l108 lab=down2_off}
C {lab_pin.sym} 1700 -90 0 0 {name=l109 lab=vout}
C {lab_pin.sym} 1700 -120 0 0 {name=l110 lab=vss}
T {matched to DUMU2 for equal fine turn-off charge} 1770 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 20 0 0 {name=SOUTU1 model=sg13_lv_pmos spiceprefix=X l=0.13u w=0.6u ng=1 m=1}
C {lab_pin.sym} 1700 50 0 0 {name=l111 lab=vout}
C {lab_pin.sym} 1660 20 0 1 {name=l112 lab=up1_onb}
C {lab_pin.sym} 1700 -10 0 0 {name=l113 lab=up1_c}
C {lab_pin.sym} 1700 20 0 0 {name=l114 lab=vdd}
T {twice SOUTD1 for the weaker PMOS} 1770 10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 160 0 0 {name=SDUMPU1 model=sg13_lv_pmos spiceprefix=X l=0.13u w=0.6u ng=1 m=1}
C {lab_pin.sym} 1700 190 0 0 {name=l115 lab=vcm}
C {lab_pin.sym} 1660 160 0 1 {name=l116 lab=up1_offb}
C {lab_pin.sym} 1700 130 0 0 {name=l117 lab=up1_c}
C {lab_pin.sym} 1700 160 0 0 {name=l118 lab=vdd}
T {same as SOUTU1} 1770 150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 300 0 0 {name=DUMU1 model=sg13_lv_pmos spiceprefix=X l=0.13u w=0.6u ng=1 m=1}
C {lab_pin.sym} 1700 330 0 0 {name=l119 lab=vout}
C {lab_pin.sym} 1660 300 0 1 {name=l120 lab=up1_offb}
C {lab_pin.sym} 1700 270 0 0 {name=l121 lab=vout}
C {lab_pin.sym} 1700 300 0 0 {name=l122 lab=vdd}
T {cancels SOUTU1 charge and the gate delay} 1770 290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 440 0 0 {name=SOUTU2 model=sg13_lv_pmos spiceprefix=X l=0.13u w=0.25u ng=1 m=1}
C {lab_pin.sym} 1700 470 0 0 {name=l123 lab=vout}
C {lab_pin.sym} 1660 440 0 1 {name=l124 lab=up2_onb}
C {lab_pin.sym} 1700 410 0 0 {name=l125 lab=up2_c}
C {lab_pin.sym} 1700 440 0 0 {name=l126 lab=vdd}
T {small for charge, 0.2 uA needs little} 1770 430 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 580 0 0 {name=SDUMPU2 model=sg13_lv_pmos spiceprefix=X l=0.5u w=0.15u ng=1 m=1}
C {lab_pin.sym} 1700 610 0 0 {name=l127 lab=vcm}
C {lab_pin.sym} 1660 580 0 1 {name=l128 lab=up2_offb}
C {lab_pin.sym} 1700 550 0 0 {name=l129 lab=up2_c}
C {lab_pin.sym} 1700 580 0 0 {name=l130 lab=vdd}
T {long so the dump level sits inside the vout range} 1770 570 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 720 0 0 {name=DUMU2 model=sg13_lv_pmos spiceprefix=X l=0.13u w=0.15u ng=1 m=1}
C {lab_pin.sym} 1700 750 0 0 {name=l131 lab=vout}
C {lab_pin.sym} 1660 720 0 1 {name=l132 lab=up2_offb}
C {lab_pin.sym} 1700 690 0 0 {name=l133 lab=vout}
C {lab_pin.sym} 1700 720 0 0 {name=l134 lab=vdd}
T {matched to DUMD2 for equal fine turn-off charge} 1770 710 0 0 0.25 0.25 {}
T {DOWN STEERING LOGIC} 1620 980 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1140 0 0 {name=DOWN1NANDA model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 1700 1110 0 0 {name=l135 lab=down1_nand}
C {lab_pin.sym} 1660 1140 0 1 {name=l136 lab=e1d}
C {lab_pin.sym} 1700 1170 0 0 {name=l137 lab=down1_s1}
C {lab_pin.sym} 1700 1140 0 0 {name=l138 lab=vss}
T {NAND of e and s} 1770 1130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -400 0 0 {name=DOWN1NANDB model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 2260 -430 0 0 {name=l139 lab=down1_s1}
C {lab_pin.sym} 2220 -400 0 1 {name=l140 lab=s}
C {lab_pin.sym} 2260 -370 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 2260 -400 0 0 {name=l142 lab=vss}
T {NAND of e and s} 2330 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -260 0 0 {name=DOWN1NANDC model=sg13_lv_pmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {lab_pin.sym} 2260 -230 0 0 {name=l143 lab=down1_nand}
C {lab_pin.sym} 2220 -260 0 1 {name=l144 lab=e1d}
C {lab_pin.sym} 2260 -290 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 2260 -260 0 0 {name=l146 lab=vdd}
T {NAND of e and s} 2330 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -120 0 0 {name=DOWN1NANDD model=sg13_lv_pmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {lab_pin.sym} 2260 -90 0 0 {name=l147 lab=down1_nand}
C {lab_pin.sym} 2220 -120 0 1 {name=l148 lab=s}
C {lab_pin.sym} 2260 -150 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 2260 -120 0 0 {name=l150 lab=vdd}
T {NAND of e and s} 2330 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 20 0 0 {name=DOWN1INVA model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 2260 -10 0 0 {name=l151 lab=down1_and}
C {lab_pin.sym} 2220 20 0 1 {name=l152 lab=down1_nand}
C {lab_pin.sym} 2260 50 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 2260 20 0 0 {name=l154 lab=vss}
T {inverter} 2330 10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 160 0 0 {name=DOWN1INVB model=sg13_lv_pmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {lab_pin.sym} 2260 190 0 0 {name=l155 lab=down1_and}
C {lab_pin.sym} 2220 160 0 1 {name=l156 lab=down1_nand}
C {lab_pin.sym} 2260 130 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 2260 160 0 0 {name=l158 lab=vdd}
T {inverter} 2330 150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 300 0 0 {name=DOWN1ONA model=sg13_lv_pmos spiceprefix=X l=0.13u w=2u ng=1 m=1}
C {lab_pin.sym} 2260 330 0 0 {name=l159 lab=down1_on}
C {lab_pin.sym} 2220 300 0 1 {name=l160 lab=down1_nand}
C {lab_pin.sym} 2260 270 0 0 {name=l161 lab=down1_s2}
C {lab_pin.sym} 2260 300 0 0 {name=l162 lab=vdd}
T {NOR, on waits for off to fall} 2330 290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 440 0 0 {name=DOWN1ONB model=sg13_lv_pmos spiceprefix=X l=0.13u w=2u ng=1 m=1}
C {lab_pin.sym} 2260 470 0 0 {name=l163 lab=down1_s2}
C {lab_pin.sym} 2220 440 0 1 {name=l164 lab=down1_off}
C {lab_pin.sym} 2260 410 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 2260 440 0 0 {name=l166 lab=vdd}
T {NOR, series PMOS twice as wide} 2330 430 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 580 0 0 {name=DOWN1ONC model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 2260 550 0 0 {name=l167 lab=down1_on}
C {lab_pin.sym} 2220 580 0 1 {name=l168 lab=down1_nand}
C {lab_pin.sym} 2260 610 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 2260 580 0 0 {name=l170 lab=vss}
T {NOR} 2330 570 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 720 0 0 {name=DOWN1OND model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 2260 690 0 0 {name=l171 lab=down1_on}
C {lab_pin.sym} 2220 720 0 1 {name=l172 lab=down1_off}
C {lab_pin.sym} 2260 750 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 2260 720 0 0 {name=l174 lab=vss}
T {NOR} 2330 710 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 860 0 0 {name=DOWN1OFFA model=sg13_lv_pmos spiceprefix=X l=0.13u w=2u ng=1 m=1}
C {lab_pin.sym} 2260 890 0 0 {name=l175 lab=down1_off}
C {lab_pin.sym} 2220 860 0 1 {name=l176 lab=down1_and}
C {lab_pin.sym} 2260 830 0 0 {name=l177 lab=down1_s3}
C {lab_pin.sym} 2260 860 0 0 {name=l178 lab=vdd}
T {NOR, off waits for on to fall} 2330 850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1000 0 0 {name=DOWN1OFFB model=sg13_lv_pmos spiceprefix=X l=0.13u w=2u ng=1 m=1}
C {lab_pin.sym} 2260 1030 0 0 {name=l179 lab=down1_s3}
C {lab_pin.sym} 2220 1000 0 1 {name=l180 lab=down1_on}
C {lab_pin.sym} 2260 970 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 2260 1000 0 0 {name=l182 lab=vdd}
T {NOR, series PMOS twice as wide} 2330 990 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1140 0 0 {name=DOWN1OFFC model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 2260 1110 0 0 {name=l183 lab=down1_off}
C {lab_pin.sym} 2220 1140 0 1 {name=l184 lab=down1_and}
C {lab_pin.sym} 2260 1170 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 2260 1140 0 0 {name=l186 lab=vss}
T {NOR} 2330 1130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -400 0 0 {name=DOWN1OFFD model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 2820 -430 0 0 {name=l187 lab=down1_off}
C {lab_pin.sym} 2780 -400 0 1 {name=l188 lab=down1_on}
C {lab_pin.sym} 2820 -370 0 0 {name=l189 lab=vss}
C {lab_pin.sym} 2820 -400 0 0 {name=l190 lab=vss}
T {NOR} 2890 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -260 0 0 {name=DOWN2NANDA model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 2820 -290 0 0 {name=l191 lab=down2_nand}
C {lab_pin.sym} 2780 -260 0 1 {name=l192 lab=e2d}
C {lab_pin.sym} 2820 -230 0 0 {name=l193 lab=down2_s1}
C {lab_pin.sym} 2820 -260 0 0 {name=l194 lab=vss}
T {NAND of e and s} 2890 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -120 0 0 {name=DOWN2NANDB model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 2820 -150 0 0 {name=l195 lab=down2_s1}
C {lab_pin.sym} 2780 -120 0 1 {name=l196 lab=s}
C {lab_pin.sym} 2820 -90 0 0 {name=l197 lab=vss}
C {lab_pin.sym} 2820 -120 0 0 {name=l198 lab=vss}
T {NAND of e and s} 2890 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 20 0 0 {name=DOWN2NANDC model=sg13_lv_pmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {lab_pin.sym} 2820 50 0 0 {name=l199 lab=down2_nand}
C {lab_pin.sym} 2780 20 0 1 {name=l200 lab=e2d}
C {lab_pin.sym} 2820 -10 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 2820 20 0 0 {name=l202 lab=vdd}
T {NAND of e and s} 2890 10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 160 0 0 {name=DOWN2NANDD model=sg13_lv_pmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {lab_pin.sym} 2820 190 0 0 {name=l203 lab=down2_nand}
C {lab_pin.sym} 2780 160 0 1 {name=l204 lab=s}
C {lab_pin.sym} 2820 130 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 2820 160 0 0 {name=l206 lab=vdd}
T {NAND of e and s} 2890 150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=DOWN2INVA model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 2820 270 0 0 {name=l207 lab=down2_and}
C {lab_pin.sym} 2780 300 0 1 {name=l208 lab=down2_nand}
C {lab_pin.sym} 2820 330 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 2820 300 0 0 {name=l210 lab=vss}
T {inverter} 2890 290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 440 0 0 {name=DOWN2INVB model=sg13_lv_pmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {lab_pin.sym} 2820 470 0 0 {name=l211 lab=down2_and}
C {lab_pin.sym} 2780 440 0 1 {name=l212 lab=down2_nand}
C {lab_pin.sym} 2820 410 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 2820 440 0 0 {name=l214 lab=vdd}
T {inverter} 2890 430 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 580 0 0 {name=DOWN2ONA model=sg13_lv_pmos spiceprefix=X l=0.13u w=2u ng=1 m=1}
C {lab_pin.sym} 2820 610 0 0 {name=l215 lab=down2_on}
C {lab_pin.sym} 2780 580 0 1 {name=l216 lab=down2_nand}
C {lab_pin.sym} 2820 550 0 0 {name=l217 lab=down2_s2}
C {lab_pin.sym} 2820 580 0 0 {name=l218 lab=vdd}
T {NOR, on waits for off to fall} 2890 570 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 720 0 0 {name=DOWN2ONB model=sg13_lv_pmos spiceprefix=X l=0.13u w=2u ng=1 m=1}
C {lab_pin.sym} 2820 750 0 0 {name=l219 lab=down2_s2}
C {lab_pin.sym} 2780 720 0 1 {name=l220 lab=down2_off}
C {lab_pin.sym} 2820 690 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 2820 720 0 0 {name=l222 lab=vdd}
T {NOR, series PMOS twice as wide} 2890 710 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 860 0 0 {name=DOWN2ONC model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 2820 830 0 0 {name=l223 lab=down2_on}
C {lab_pin.sym} 2780 860 0 1 {name=l224 lab=down2_nand}
C {lab_pin.sym} 2820 890 0 0 {name=l225 lab=vss}
C {lab_pin.sym} 2820 860 0 0 {name=l226 lab=vss}
T {NOR} 2890 850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1000 0 0 {name=DOWN2OND model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 2820 970 0 0 {name=l227 lab=down2_on}
C {lab_pin.sym} 2780 1000 0 1 {name=l228 lab=down2_off}
C {lab_pin.sym} 2820 1030 0 0 {name=l229 lab=vss}
C {lab_pin.sym} 2820 1000 0 0 {name=l230 lab=vss}
T {NOR} 2890 990 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1140 0 0 {name=DOWN2OFFA model=sg13_lv_pmos spiceprefix=X l=0.13u w=2u ng=1 m=1}
C {lab_pin.sym} 2820 1170 0 0 {name=l231 lab=down2_off}
C {lab_pin.sym} 2780 1140 0 1 {name=l232 lab=down2_and}
C {lab_pin.sym} 2820 1110 0 0 {name=l233 lab=down2_s3}
C {lab_pin.sym} 2820 1140 0 0 {name=l234 lab=vdd}
T {NOR, off waits for on to fall} 2890 1130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 -400 0 0 {name=DOWN2OFFB model=sg13_lv_pmos spiceprefix=X l=0.13u w=2u ng=1 m=1}
C {lab_pin.sym} 3380 -370 0 0 {name=l235 lab=down2_s3}
C {lab_pin.sym} 3340 -400 0 1 {name=l236 lab=down2_on}
C {lab_pin.sym} 3380 -430 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 3380 -400 0 0 {name=l238 lab=vdd}
T {NOR, series PMOS twice as wide} 3450 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 -260 0 0 {name=DOWN2OFFC model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 3380 -290 0 0 {name=l239 lab=down2_off}
C {lab_pin.sym} 3340 -260 0 1 {name=l240 lab=down2_and}
C {lab_pin.sym} 3380 -230 0 0 {name=l241 lab=vss}
C {lab_pin.sym} 3380 -260 0 0 {name=l242 lab=vss}
T {NOR} 3450 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 -120 0 0 {name=DOWN2OFFD model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 3380 -150 0 0 {name=l243 lab=down2_off}
C {lab_pin.sym} 3340 -120 0 1 {name=l244 lab=down2_on}
C {lab_pin.sym} 3380 -90 0 0 {name=l245 lab=vss}
C {lab_pin.sym} 3380 -120 0 0 {name=l246 lab=vss}
T {NOR} 3450 -130 0 0 0.25 0.25 {}
T {UP STEERING LOGIC} 3300 140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 300 0 0 {name=UP1ONA model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 3380 270 0 0 {name=l247 lab=up1_onb}
C {lab_pin.sym} 3340 300 0 1 {name=l248 lab=e1u}
C {lab_pin.sym} 3380 330 0 0 {name=l249 lab=up1_s1}
C {lab_pin.sym} 3380 300 0 0 {name=l250 lab=vss}
T {NAND3, one gate from e or s to turn-off} 3450 290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 440 0 0 {name=UP1ONB model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 3380 410 0 0 {name=l251 lab=up1_s1}
C {lab_pin.sym} 3340 440 0 1 {name=l252 lab=s}
C {lab_pin.sym} 3380 470 0 0 {name=l253 lab=up1_s2}
C {lab_pin.sym} 3380 440 0 0 {name=l254 lab=vss}
T {NAND3} 3450 430 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 580 0 0 {name=UP1ONC model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 3380 550 0 0 {name=l255 lab=up1_s2}
C {lab_pin.sym} 3340 580 0 1 {name=l256 lab=up1_offb}
C {lab_pin.sym} 3380 610 0 0 {name=l257 lab=vss}
C {lab_pin.sym} 3380 580 0 0 {name=l258 lab=vss}
T {NAND3, on waits for off to rise} 3450 570 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 720 0 0 {name=UP1OND model=sg13_lv_pmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {lab_pin.sym} 3380 750 0 0 {name=l259 lab=up1_onb}
C {lab_pin.sym} 3340 720 0 1 {name=l260 lab=e1u}
C {lab_pin.sym} 3380 690 0 0 {name=l261 lab=vdd}
C {lab_pin.sym} 3380 720 0 0 {name=l262 lab=vdd}
T {NAND3} 3450 710 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 860 0 0 {name=UP1ONE model=sg13_lv_pmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {lab_pin.sym} 3380 890 0 0 {name=l263 lab=up1_onb}
C {lab_pin.sym} 3340 860 0 1 {name=l264 lab=s}
C {lab_pin.sym} 3380 830 0 0 {name=l265 lab=vdd}
C {lab_pin.sym} 3380 860 0 0 {name=l266 lab=vdd}
T {NAND3} 3450 850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 1000 0 0 {name=UP1ONF model=sg13_lv_pmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {lab_pin.sym} 3380 1030 0 0 {name=l267 lab=up1_onb}
C {lab_pin.sym} 3340 1000 0 1 {name=l268 lab=up1_offb}
C {lab_pin.sym} 3380 970 0 0 {name=l269 lab=vdd}
C {lab_pin.sym} 3380 1000 0 0 {name=l270 lab=vdd}
T {NAND3} 3450 990 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 1140 0 0 {name=UP1NANDA model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 3380 1110 0 0 {name=l271 lab=up1_nand}
C {lab_pin.sym} 3340 1140 0 1 {name=l272 lab=e1u}
C {lab_pin.sym} 3380 1170 0 0 {name=l273 lab=up1_s3}
C {lab_pin.sym} 3380 1140 0 0 {name=l274 lab=vss}
T {NAND of e and s} 3450 1130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3920 -400 0 0 {name=UP1NANDB model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 3940 -430 0 0 {name=l275 lab=up1_s3}
C {lab_pin.sym} 3900 -400 0 1 {name=l276 lab=s}
C {lab_pin.sym} 3940 -370 0 0 {name=l277 lab=vss}
C {lab_pin.sym} 3940 -400 0 0 {name=l278 lab=vss}
T {NAND of e and s} 4010 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3920 -260 0 0 {name=UP1NANDC model=sg13_lv_pmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {lab_pin.sym} 3940 -230 0 0 {name=l279 lab=up1_nand}
C {lab_pin.sym} 3900 -260 0 1 {name=l280 lab=e1u}
C {lab_pin.sym} 3940 -290 0 0 {name=l281 lab=vdd}
C {lab_pin.sym} 3940 -260 0 0 {name=l282 lab=vdd}
T {NAND of e and s} 4010 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3920 -120 0 0 {name=UP1NANDD model=sg13_lv_pmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {lab_pin.sym} 3940 -90 0 0 {name=l283 lab=up1_nand}
C {lab_pin.sym} 3900 -120 0 1 {name=l284 lab=s}
C {lab_pin.sym} 3940 -150 0 0 {name=l285 lab=vdd}
C {lab_pin.sym} 3940 -120 0 0 {name=l286 lab=vdd}
T {NAND of e and s} 4010 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3920 20 0 0 {name=UP1OFFA model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 3940 -10 0 0 {name=l287 lab=up1_offb}
C {lab_pin.sym} 3900 20 0 1 {name=l288 lab=up1_nand}
C {lab_pin.sym} 3940 50 0 0 {name=l289 lab=up1_s4}
C {lab_pin.sym} 3940 20 0 0 {name=l290 lab=vss}
T {NAND, off waits for on to rise} 4010 10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3920 160 0 0 {name=UP1OFFB model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 3940 130 0 0 {name=l291 lab=up1_s4}
C {lab_pin.sym} 3900 160 0 1 {name=l292 lab=up1_onb}
C {lab_pin.sym} 3940 190 0 0 {name=l293 lab=vss}
C {lab_pin.sym} 3940 160 0 0 {name=l294 lab=vss}
T {NAND} 4010 150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3920 300 0 0 {name=UP1OFFC model=sg13_lv_pmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {lab_pin.sym} 3940 330 0 0 {name=l295 lab=up1_offb}
C {lab_pin.sym} 3900 300 0 1 {name=l296 lab=up1_nand}
C {lab_pin.sym} 3940 270 0 0 {name=l297 lab=vdd}
C {lab_pin.sym} 3940 300 0 0 {name=l298 lab=vdd}
T {NAND} 4010 290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3920 440 0 0 {name=UP1OFFD model=sg13_lv_pmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {lab_pin.sym} 3940 470 0 0 {name=l299 lab=up1_offb}
C {lab_pin.sym} 3900 440 0 1 {name=l300 lab=up1_onb}
C {lab_pin.sym} 3940 410 0 0 {name=l301 lab=vdd}
C {lab_pin.sym} 3940 440 0 0 {name=l302 lab=vdd}
T {NAND} 4010 430 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3920 580 0 0 {name=UP2ONA model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 3940 550 0 0 {name=l303 lab=up2_onb}
C {lab_pin.sym} 3900 580 0 1 {name=l304 lab=e2u}
C {lab_pin.sym} 3940 610 0 0 {name=l305 lab=up2_s1}
C {lab_pin.sym} 3940 580 0 0 {name=l306 lab=vss}
T {NAND3, one gate from e or s to turn-off} 4010 570 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3920 720 0 0 {name=UP2ONB model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 3940 690 0 0 {name=l307 lab=up2_s1}
C {lab_pin.sym} 3900 720 0 1 {name=l308 lab=s}
C {lab_pin.sym} 3940 750 0 0 {name=l309 lab=up2_s2}
C {lab_pin.sym} 3940 720 0 0 {name=l310 lab=vss}
T {NAND3} 4010 710 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3920 860 0 0 {name=UP2ONC model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 3940 830 0 0 {name=l311 lab=up2_s2}
C {lab_pin.sym} 3900 860 0 1 {name=l312 lab=up2_offb}
C {lab_pin.sym} 3940 890 0 0 {name=l313 lab=vss}
C {lab_pin.sym} 3940 860 0 0 {name=l314 lab=vss}
T {NAND3, on waits for off to rise} 4010 850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3920 1000 0 0 {name=UP2OND model=sg13_lv_pmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {lab_pin.sym} 3940 1030 0 0 {name=l315 lab=up2_onb}
C {lab_pin.sym} 3900 1000 0 1 {name=l316 lab=e2u}
C {lab_pin.sym} 3940 970 0 0 {name=l317 lab=vdd}
C {lab_pin.sym} 3940 1000 0 0 {name=l318 lab=vdd}
T {NAND3} 4010 990 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3920 1140 0 0 {name=UP2ONE model=sg13_lv_pmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {lab_pin.sym} 3940 1170 0 0 {name=l319 lab=up2_onb}
C {lab_pin.sym} 3900 1140 0 1 {name=l320 lab=s}
C {lab_pin.sym} 3940 1110 0 0 {name=l321 lab=vdd}
C {lab_pin.sym} 3940 1140 0 0 {name=l322 lab=vdd}
T {NAND3} 4010 1130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4480 -400 0 0 {name=UP2ONF model=sg13_lv_pmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {lab_pin.sym} 4500 -370 0 0 {name=l323 lab=up2_onb}
C {lab_pin.sym} 4460 -400 0 1 {name=l324 lab=up2_offb}
C {lab_pin.sym} 4500 -430 0 0 {name=l325 lab=vdd}
C {lab_pin.sym} 4500 -400 0 0 {name=l326 lab=vdd}
T {NAND3} 4570 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4480 -260 0 0 {name=UP2NANDA model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 4500 -290 0 0 {name=l327 lab=up2_nand}
C {lab_pin.sym} 4460 -260 0 1 {name=l328 lab=e2u}
C {lab_pin.sym} 4500 -230 0 0 {name=l329 lab=up2_s3}
C {lab_pin.sym} 4500 -260 0 0 {name=l330 lab=vss}
T {NAND of e and s} 4570 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4480 -120 0 0 {name=UP2NANDB model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 4500 -150 0 0 {name=l331 lab=up2_s3}
C {lab_pin.sym} 4460 -120 0 1 {name=l332 lab=s}
C {lab_pin.sym} 4500 -90 0 0 {name=l333 lab=vss}
C {lab_pin.sym} 4500 -120 0 0 {name=l334 lab=vss}
T {NAND of e and s} 4570 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4480 20 0 0 {name=UP2NANDC model=sg13_lv_pmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {lab_pin.sym} 4500 50 0 0 {name=l335 lab=up2_nand}
C {lab_pin.sym} 4460 20 0 1 {name=l336 lab=e2u}
C {lab_pin.sym} 4500 -10 0 0 {name=l337 lab=vdd}
C {lab_pin.sym} 4500 20 0 0 {name=l338 lab=vdd}
T {NAND of e and s} 4570 10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4480 160 0 0 {name=UP2NANDD model=sg13_lv_pmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {lab_pin.sym} 4500 190 0 0 {name=l339 lab=up2_nand}
C {lab_pin.sym} 4460 160 0 1 {name=l340 lab=s}
C {lab_pin.sym} 4500 130 0 0 {name=l341 lab=vdd}
C {lab_pin.sym} 4500 160 0 0 {name=l342 lab=vdd}
T {NAND of e and s} 4570 150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4480 300 0 0 {name=UP2OFFA model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 4500 270 0 0 {name=l343 lab=up2_offb}
C {lab_pin.sym} 4460 300 0 1 {name=l344 lab=up2_nand}
C {lab_pin.sym} 4500 330 0 0 {name=l345 lab=up2_s4}
C {lab_pin.sym} 4500 300 0 0 {name=l346 lab=vss}
T {NAND, off waits for on to rise} 4570 290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4480 440 0 0 {name=UP2OFFB model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 4500 410 0 0 {name=l347 lab=up2_s4}
C {lab_pin.sym} 4460 440 0 1 {name=l348 lab=up2_onb}
C {lab_pin.sym} 4500 470 0 0 {name=l349 lab=vss}
C {lab_pin.sym} 4500 440 0 0 {name=l350 lab=vss}
T {NAND} 4570 430 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4480 580 0 0 {name=UP2OFFC model=sg13_lv_pmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {lab_pin.sym} 4500 610 0 0 {name=l351 lab=up2_offb}
C {lab_pin.sym} 4460 580 0 1 {name=l352 lab=up2_nand}
C {lab_pin.sym} 4500 550 0 0 {name=l353 lab=vdd}
C {lab_pin.sym} 4500 580 0 0 {name=l354 lab=vdd}
T {NAND} 4570 570 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4480 720 0 0 {name=UP2OFFD model=sg13_lv_pmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {lab_pin.sym} 4500 750 0 0 {name=l355 lab=up2_offb}
C {lab_pin.sym} 4460 720 0 1 {name=l356 lab=up2_onb}
C {lab_pin.sym} 4500 690 0 0 {name=l357 lab=vdd}
C {lab_pin.sym} 4500 720 0 0 {name=l358 lab=vdd}
T {NAND} 4570 710 0 0 0.25 0.25 {}
T {WIRE LOADS} 4420 980 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 4480 1140 0 0 {name=WIREF model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 4480 1110 0 0 {name=l359 lab=iref}
C {lab_pin.sym} 4480 1170 0 0 {name=l360 lab=vss}
T {port wire} 4570 1130 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 5040 -400 0 0 {name=WVCM model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 5040 -430 0 0 {name=l361 lab=vcm}
C {lab_pin.sym} 5040 -370 0 0 {name=l362 lab=vss}
T {port wire} 5130 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 5040 -260 0 0 {name=WE1U model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 5040 -290 0 0 {name=l363 lab=e1u}
C {lab_pin.sym} 5040 -230 0 0 {name=l364 lab=vss}
T {port wire} 5130 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 5040 -120 0 0 {name=WE2U model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 5040 -150 0 0 {name=l365 lab=e2u}
C {lab_pin.sym} 5040 -90 0 0 {name=l366 lab=vss}
T {port wire} 5130 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 5040 20 0 0 {name=WE1D model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 5040 -10 0 0 {name=l367 lab=e1d}
C {lab_pin.sym} 5040 50 0 0 {name=l368 lab=vss}
T {port wire} 5130 10 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 5040 160 0 0 {name=WE2D model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 5040 130 0 0 {name=l369 lab=e2d}
C {lab_pin.sym} 5040 190 0 0 {name=l370 lab=vss}
T {port wire} 5130 150 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 5040 300 0 0 {name=WS model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 5040 270 0 0 {name=l371 lab=s}
C {lab_pin.sym} 5040 330 0 0 {name=l372 lab=vss}
T {port wire} 5130 290 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 5040 440 0 0 {name=WVOUT model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 5040 410 0 0 {name=l373 lab=vout}
C {lab_pin.sym} 5040 470 0 0 {name=l374 lab=vss}
T {port wire} 5130 430 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 5040 580 0 0 {name=WVBN model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 5040 550 0 0 {name=l375 lab=vbn}
C {lab_pin.sym} 5040 610 0 0 {name=l376 lab=vss}
T {port wire} 5130 570 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 5040 720 0 0 {name=WREF_M model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 5040 690 0 0 {name=l377 lab=ref_m}
C {lab_pin.sym} 5040 750 0 0 {name=l378 lab=vss}
T {internal wire} 5130 710 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 5040 860 0 0 {name=WVCASN model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 5040 830 0 0 {name=l379 lab=vcasn}
C {lab_pin.sym} 5040 890 0 0 {name=l380 lab=vss}
T {internal wire} 5130 850 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 5040 1000 0 0 {name=WVCASP model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 5040 970 0 0 {name=l381 lab=vcasp}
C {lab_pin.sym} 5040 1030 0 0 {name=l382 lab=vss}
T {internal wire} 5130 990 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 5040 1140 0 0 {name=WPLEG_M model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 5040 1110 0 0 {name=l383 lab=pleg_m}
C {lab_pin.sym} 5040 1170 0 0 {name=l384 lab=vss}
T {internal wire} 5130 1130 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 5600 -400 0 0 {name=WPBIAS model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 5600 -430 0 0 {name=l385 lab=pbias}
C {lab_pin.sym} 5600 -370 0 0 {name=l386 lab=vss}
T {internal wire} 5690 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 5600 -260 0 0 {name=WPREF_M model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 5600 -290 0 0 {name=l387 lab=pref_m}
C {lab_pin.sym} 5600 -230 0 0 {name=l388 lab=vss}
T {internal wire} 5690 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 5600 -120 0 0 {name=WDOWN1_M model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 5600 -150 0 0 {name=l389 lab=down1_m}
C {lab_pin.sym} 5600 -90 0 0 {name=l390 lab=vss}
T {internal wire} 5690 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 5600 20 0 0 {name=WDOWN1_C model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 5600 -10 0 0 {name=l391 lab=down1_c}
C {lab_pin.sym} 5600 50 0 0 {name=l392 lab=vss}
T {internal wire} 5690 10 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 5600 160 0 0 {name=WDOWN2_M model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 5600 130 0 0 {name=l393 lab=down2_m}
C {lab_pin.sym} 5600 190 0 0 {name=l394 lab=vss}
T {internal wire} 5690 150 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 5600 300 0 0 {name=WDOWN2_C model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 5600 270 0 0 {name=l395 lab=down2_c}
C {lab_pin.sym} 5600 330 0 0 {name=l396 lab=vss}
T {internal wire} 5690 290 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 5600 440 0 0 {name=WUP1_M model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 5600 410 0 0 {name=l397 lab=up1_m}
C {lab_pin.sym} 5600 470 0 0 {name=l398 lab=vss}
T {internal wire} 5690 430 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 5600 580 0 0 {name=WUP1_C model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 5600 550 0 0 {name=l399 lab=up1_c}
C {lab_pin.sym} 5600 610 0 0 {name=l400 lab=vss}
T {internal wire} 5690 570 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 5600 720 0 0 {name=WUP2_M model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 5600 690 0 0 {name=l401 lab=up2_m}
C {lab_pin.sym} 5600 750 0 0 {name=l402 lab=vss}
T {internal wire} 5690 710 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 5600 860 0 0 {name=WUP2_C model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 5600 830 0 0 {name=l403 lab=up2_c}
C {lab_pin.sym} 5600 890 0 0 {name=l404 lab=vss}
T {internal wire} 5690 850 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 5600 1000 0 0 {name=WBIAS_M model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 5600 970 0 0 {name=l405 lab=bias_m}
C {lab_pin.sym} 5600 1030 0 0 {name=l406 lab=vss}
T {internal wire} 5690 990 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 5600 1140 0 0 {name=WDOWN1_ON model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 5600 1110 0 0 {name=l407 lab=down1_on}
C {lab_pin.sym} 5600 1170 0 0 {name=l408 lab=vss}
T {internal wire} 5690 1130 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 6160 -400 0 0 {name=WDOWN1_OFF model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 6160 -430 0 0 {name=l409 lab=down1_off}
C {lab_pin.sym} 6160 -370 0 0 {name=l410 lab=vss}
T {internal wire} 6250 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 6160 -260 0 0 {name=WDOWN2_ON model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 6160 -290 0 0 {name=l411 lab=down2_on}
C {lab_pin.sym} 6160 -230 0 0 {name=l412 lab=vss}
T {internal wire} 6250 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 6160 -120 0 0 {name=WDOWN2_OFF model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 6160 -150 0 0 {name=l413 lab=down2_off}
C {lab_pin.sym} 6160 -90 0 0 {name=l414 lab=vss}
T {internal wire} 6250 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 6160 20 0 0 {name=WUP1_ONB model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 6160 -10 0 0 {name=l415 lab=up1_onb}
C {lab_pin.sym} 6160 50 0 0 {name=l416 lab=vss}
T {internal wire} 6250 10 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 6160 160 0 0 {name=WUP1_OFFB model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 6160 130 0 0 {name=l417 lab=up1_offb}
C {lab_pin.sym} 6160 190 0 0 {name=l418 lab=vss}
T {internal wire} 6250 150 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 6160 300 0 0 {name=WUP2_ONB model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 6160 270 0 0 {name=l419 lab=up2_onb}
C {lab_pin.sym} 6160 330 0 0 {name=l420 lab=vss}
T {internal wire} 6250 290 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 6160 440 0 0 {name=WUP2_OFFB model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 6160 410 0 0 {name=l421 lab=up2_offb}
C {lab_pin.sym} 6160 470 0 0 {name=l422 lab=vss}
T {internal wire} 6250 430 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 6160 580 0 0 {name=WDOWN1_NAND model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 6160 550 0 0 {name=l423 lab=down1_nand}
C {lab_pin.sym} 6160 610 0 0 {name=l424 lab=vss}
T {internal wire} 6250 570 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 6160 720 0 0 {name=WDOWN1_S1 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 6160 690 0 0 {name=l425 lab=down1_s1}
C {lab_pin.sym} 6160 750 0 0 {name=l426 lab=vss}
T {internal wire} 6250 710 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 6160 860 0 0 {name=WDOWN1_AND model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 6160 830 0 0 {name=l427 lab=down1_and}
C {lab_pin.sym} 6160 890 0 0 {name=l428 lab=vss}
T {internal wire} 6250 850 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 6160 1000 0 0 {name=WDOWN1_S2 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 6160 970 0 0 {name=l429 lab=down1_s2}
C {lab_pin.sym} 6160 1030 0 0 {name=l430 lab=vss}
T {internal wire} 6250 990 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 6160 1140 0 0 {name=WDOWN1_S3 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 6160 1110 0 0 {name=l431 lab=down1_s3}
C {lab_pin.sym} 6160 1170 0 0 {name=l432 lab=vss}
T {internal wire} 6250 1130 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 6720 -400 0 0 {name=WDOWN2_NAND model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 6720 -430 0 0 {name=l433 lab=down2_nand}
C {lab_pin.sym} 6720 -370 0 0 {name=l434 lab=vss}
T {internal wire} 6810 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 6720 -260 0 0 {name=WDOWN2_S1 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 6720 -290 0 0 {name=l435 lab=down2_s1}
C {lab_pin.sym} 6720 -230 0 0 {name=l436 lab=vss}
T {internal wire} 6810 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 6720 -120 0 0 {name=WDOWN2_AND model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 6720 -150 0 0 {name=l437 lab=down2_and}
C {lab_pin.sym} 6720 -90 0 0 {name=l438 lab=vss}
T {internal wire} 6810 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 6720 20 0 0 {name=WDOWN2_S2 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 6720 -10 0 0 {name=l439 lab=down2_s2}
C {lab_pin.sym} 6720 50 0 0 {name=l440 lab=vss}
T {internal wire} 6810 10 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 6720 160 0 0 {name=WDOWN2_S3 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 6720 130 0 0 {name=l441 lab=down2_s3}
C {lab_pin.sym} 6720 190 0 0 {name=l442 lab=vss}
T {internal wire} 6810 150 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 6720 300 0 0 {name=WUP1_S1 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 6720 270 0 0 {name=l443 lab=up1_s1}
C {lab_pin.sym} 6720 330 0 0 {name=l444 lab=vss}
T {internal wire} 6810 290 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 6720 440 0 0 {name=WUP1_S2 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 6720 410 0 0 {name=l445 lab=up1_s2}
C {lab_pin.sym} 6720 470 0 0 {name=l446 lab=vss}
T {internal wire} 6810 430 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 6720 580 0 0 {name=WUP1_NAND model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 6720 550 0 0 {name=l447 lab=up1_nand}
C {lab_pin.sym} 6720 610 0 0 {name=l448 lab=vss}
T {internal wire} 6810 570 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 6720 720 0 0 {name=WUP1_S3 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 6720 690 0 0 {name=l449 lab=up1_s3}
C {lab_pin.sym} 6720 750 0 0 {name=l450 lab=vss}
T {internal wire} 6810 710 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 6720 860 0 0 {name=WUP1_S4 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 6720 830 0 0 {name=l451 lab=up1_s4}
C {lab_pin.sym} 6720 890 0 0 {name=l452 lab=vss}
T {internal wire} 6810 850 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 6720 1000 0 0 {name=WUP2_S1 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 6720 970 0 0 {name=l453 lab=up2_s1}
C {lab_pin.sym} 6720 1030 0 0 {name=l454 lab=vss}
T {internal wire} 6810 990 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 6720 1140 0 0 {name=WUP2_S2 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 6720 1110 0 0 {name=l455 lab=up2_s2}
C {lab_pin.sym} 6720 1170 0 0 {name=l456 lab=vss}
T {internal wire} 6810 1130 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 7280 -400 0 0 {name=WUP2_NAND model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 7280 -430 0 0 {name=l457 lab=up2_nand}
C {lab_pin.sym} 7280 -370 0 0 {name=l458 lab=vss}
T {internal wire} 7370 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 7280 -260 0 0 {name=WUP2_S3 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 7280 -290 0 0 {name=l459 lab=up2_s3}
C {lab_pin.sym} 7280 -230 0 0 {name=l460 lab=vss}
T {internal wire} 7370 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 7280 -120 0 0 {name=WUP2_S4 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 7280 -150 0 0 {name=l461 lab=up2_s4}
C {lab_pin.sym} 7280 -90 0 0 {name=l462 lab=vss}
T {internal wire} 7370 -130 0 0 0.25 0.25 {}
