v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Placed by tools/place_schematic.py} -200 -480 0 0 0.3 0.3 {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=phi1}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=phi2}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=vin}
C {ipin.sym} -200 -300 0 0 {name=p6 lab=vcm}
C {iopin.sym} -200 -280 0 0 {name=p7 lab=vx}
C {opin.sym} -200 -260 0 0 {name=p8 lab=vout}
T {PHI1 BUFFERS} -60 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -260 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 20 -290 0 0 {name=l1 lab=p1b}
C {lab_pin.sym} -20 -260 0 1 {name=l2 lab=phi1}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 -260 0 0 {name=l4 lab=vss}
T {input inverter, light load on the clock pin} 90 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=M2 model=sg13_lv_pmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {lab_pin.sym} 20 -90 0 0 {name=l5 lab=p1b}
C {lab_pin.sym} -20 -120 0 1 {name=l6 lab=phi1}
C {lab_pin.sym} 20 -150 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 20 -120 0 0 {name=l8 lab=vdd}
T {twice the NMOS for balanced edges} 90 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=M3 model=sg13_lv_nmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {lab_pin.sym} 20 -10 0 0 {name=l9 lab=p1}
C {lab_pin.sym} -20 20 0 1 {name=l10 lab=p1b}
C {lab_pin.sym} 20 50 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 20 0 0 {name=l12 lab=vss}
T {drives the delay line and the NOR} 90 10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=M4 model=sg13_lv_pmos spiceprefix=X l=0.13u w=2u ng=1 m=1}
C {lab_pin.sym} 20 190 0 0 {name=l13 lab=p1}
C {lab_pin.sym} -20 160 0 1 {name=l14 lab=p1b}
C {lab_pin.sym} 20 130 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 20 160 0 0 {name=l16 lab=vdd}
T {twice the NMOS} 90 150 0 0 0.25 0.25 {}
T {PHI1 FALLING-EDGE DELAY} -60 420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 580 0 0 {name=M5 model=sg13_lv_nmos spiceprefix=X l=0.5u w=0.3u ng=1 m=1}
C {lab_pin.sym} 20 550 0 0 {name=l17 lab=p1x1}
C {lab_pin.sym} -20 580 0 1 {name=l18 lab=p1}
C {lab_pin.sym} 20 610 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 580 0 0 {name=l20 lab=vss}
T {long channel sets about 0.2 ns a stage} 90 570 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=M6 model=sg13_lv_pmos spiceprefix=X l=0.5u w=0.6u ng=1 m=1}
C {lab_pin.sym} 20 750 0 0 {name=l21 lab=p1x1}
C {lab_pin.sym} -20 720 0 1 {name=l22 lab=p1}
C {lab_pin.sym} 20 690 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 20 720 0 0 {name=l24 lab=vdd}
T {long channel, delay stage} 90 710 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 860 0 0 {name=M7 model=sg13_lv_nmos spiceprefix=X l=0.5u w=0.3u ng=1 m=1}
C {lab_pin.sym} 20 830 0 0 {name=l25 lab=p1x2}
C {lab_pin.sym} -20 860 0 1 {name=l26 lab=p1x1}
C {lab_pin.sym} 20 890 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 860 0 0 {name=l28 lab=vss}
T {delay stage} 90 850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M8 model=sg13_lv_pmos spiceprefix=X l=0.5u w=0.6u ng=1 m=1}
C {lab_pin.sym} 20 1030 0 0 {name=l29 lab=p1x2}
C {lab_pin.sym} -20 1000 0 1 {name=l30 lab=p1x1}
C {lab_pin.sym} 20 970 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 20 1000 0 0 {name=l32 lab=vdd}
T {delay stage} 90 990 0 0 0.25 0.25 {}
T {PHI1D = PHI1 OR DELAYED PHI1} 500 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -260 0 0 {name=M9 model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 580 -290 0 0 {name=l33 lab=p1db}
C {lab_pin.sym} 540 -260 0 1 {name=l34 lab=p1}
C {lab_pin.sym} 580 -230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 580 -260 0 0 {name=l36 lab=vss}
T {NOR pull-down} 650 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -120 0 0 {name=M10 model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 580 -150 0 0 {name=l37 lab=p1db}
C {lab_pin.sym} 540 -120 0 1 {name=l38 lab=p1x2}
C {lab_pin.sym} 580 -90 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 580 -120 0 0 {name=l40 lab=vss}
T {NOR pull-down} 650 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 20 0 0 {name=M11 model=sg13_lv_pmos spiceprefix=X l=0.13u w=2u ng=1 m=1}
C {lab_pin.sym} 580 50 0 0 {name=l41 lab=p1dn}
C {lab_pin.sym} 540 20 0 1 {name=l42 lab=p1}
C {lab_pin.sym} 580 -10 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 580 20 0 0 {name=l44 lab=vdd}
T {NOR series pull-up, doubled for the stack} 650 10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 160 0 0 {name=M12 model=sg13_lv_pmos spiceprefix=X l=0.13u w=2u ng=1 m=1}
C {lab_pin.sym} 580 190 0 0 {name=l45 lab=p1db}
C {lab_pin.sym} 540 160 0 1 {name=l46 lab=p1x2}
C {lab_pin.sym} 580 130 0 0 {name=l47 lab=p1dn}
C {lab_pin.sym} 580 160 0 0 {name=l48 lab=vdd}
T {NOR series pull-up} 650 150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 300 0 0 {name=M13 model=sg13_lv_nmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {lab_pin.sym} 580 270 0 0 {name=l49 lab=p1d}
C {lab_pin.sym} 540 300 0 1 {name=l50 lab=p1db}
C {lab_pin.sym} 580 330 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 580 300 0 0 {name=l52 lab=vss}
T {drives the S1 and S6 gates} 650 290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 440 0 0 {name=M14 model=sg13_lv_pmos spiceprefix=X l=0.13u w=2u ng=1 m=1}
C {lab_pin.sym} 580 470 0 0 {name=l53 lab=p1d}
C {lab_pin.sym} 540 440 0 1 {name=l54 lab=p1db}
C {lab_pin.sym} 580 410 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 580 440 0 0 {name=l56 lab=vdd}
T {twice the NMOS} 650 430 0 0 0.25 0.25 {}
T {PHI2 BUFFERS} 500 700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 860 0 0 {name=M15 model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 580 830 0 0 {name=l57 lab=p2b}
C {lab_pin.sym} 540 860 0 1 {name=l58 lab=phi2}
C {lab_pin.sym} 580 890 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 580 860 0 0 {name=l60 lab=vss}
T {input inverter, light load on the clock pin} 650 850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1000 0 0 {name=M16 model=sg13_lv_pmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {lab_pin.sym} 580 1030 0 0 {name=l61 lab=p2b}
C {lab_pin.sym} 540 1000 0 1 {name=l62 lab=phi2}
C {lab_pin.sym} 580 970 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 580 1000 0 0 {name=l64 lab=vdd}
T {twice the NMOS} 650 990 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1140 0 0 {name=M17 model=sg13_lv_nmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {lab_pin.sym} 580 1110 0 0 {name=l65 lab=p2}
C {lab_pin.sym} 540 1140 0 1 {name=l66 lab=p2b}
C {lab_pin.sym} 580 1170 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 580 1140 0 0 {name=l68 lab=vss}
T {drives the delay line and the NOR} 650 1130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -400 0 0 {name=M18 model=sg13_lv_pmos spiceprefix=X l=0.13u w=2u ng=1 m=1}
C {lab_pin.sym} 1140 -370 0 0 {name=l69 lab=p2}
C {lab_pin.sym} 1100 -400 0 1 {name=l70 lab=p2b}
C {lab_pin.sym} 1140 -430 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1140 -400 0 0 {name=l72 lab=vdd}
T {twice the NMOS} 1210 -410 0 0 0.25 0.25 {}
T {PHI2 FALLING-EDGE DELAY} 1060 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 20 0 0 {name=M19 model=sg13_lv_nmos spiceprefix=X l=0.5u w=0.3u ng=1 m=1}
C {lab_pin.sym} 1140 -10 0 0 {name=l73 lab=p2x1}
C {lab_pin.sym} 1100 20 0 1 {name=l74 lab=p2}
C {lab_pin.sym} 1140 50 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1140 20 0 0 {name=l76 lab=vss}
T {delay stage} 1210 10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 160 0 0 {name=M20 model=sg13_lv_pmos spiceprefix=X l=0.5u w=0.6u ng=1 m=1}
C {lab_pin.sym} 1140 190 0 0 {name=l77 lab=p2x1}
C {lab_pin.sym} 1100 160 0 1 {name=l78 lab=p2}
C {lab_pin.sym} 1140 130 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1140 160 0 0 {name=l80 lab=vdd}
T {delay stage} 1210 150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 300 0 0 {name=M21 model=sg13_lv_nmos spiceprefix=X l=0.5u w=0.3u ng=1 m=1}
C {lab_pin.sym} 1140 270 0 0 {name=l81 lab=p2x2}
C {lab_pin.sym} 1100 300 0 1 {name=l82 lab=p2x1}
C {lab_pin.sym} 1140 330 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1140 300 0 0 {name=l84 lab=vss}
T {delay stage} 1210 290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 440 0 0 {name=M22 model=sg13_lv_pmos spiceprefix=X l=0.5u w=0.6u ng=1 m=1}
C {lab_pin.sym} 1140 470 0 0 {name=l85 lab=p2x2}
C {lab_pin.sym} 1100 440 0 1 {name=l86 lab=p2x1}
C {lab_pin.sym} 1140 410 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1140 440 0 0 {name=l88 lab=vdd}
T {delay stage} 1210 430 0 0 0.25 0.25 {}
T {PHI2D = PHI2 OR DELAYED PHI2} 1060 700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 860 0 0 {name=M23 model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 1140 830 0 0 {name=l89 lab=p2db}
C {lab_pin.sym} 1100 860 0 1 {name=l90 lab=p2}
C {lab_pin.sym} 1140 890 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1140 860 0 0 {name=l92 lab=vss}
T {NOR pull-down} 1210 850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1000 0 0 {name=M24 model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 1140 970 0 0 {name=l93 lab=p2db}
C {lab_pin.sym} 1100 1000 0 1 {name=l94 lab=p2x2}
C {lab_pin.sym} 1140 1030 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1140 1000 0 0 {name=l96 lab=vss}
T {NOR pull-down} 1210 990 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1140 0 0 {name=M25 model=sg13_lv_pmos spiceprefix=X l=0.13u w=2u ng=1 m=1}
C {lab_pin.sym} 1140 1170 0 0 {name=l97 lab=p2dn}
C {lab_pin.sym} 1100 1140 0 1 {name=l98 lab=p2}
C {lab_pin.sym} 1140 1110 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1140 1140 0 0 {name=l100 lab=vdd}
T {NOR series pull-up, doubled for the stack} 1210 1130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -400 0 0 {name=M26 model=sg13_lv_pmos spiceprefix=X l=0.13u w=2u ng=1 m=1}
C {lab_pin.sym} 1700 -370 0 0 {name=l101 lab=p2db}
C {lab_pin.sym} 1660 -400 0 1 {name=l102 lab=p2x2}
C {lab_pin.sym} 1700 -430 0 0 {name=l103 lab=p2dn}
C {lab_pin.sym} 1700 -400 0 0 {name=l104 lab=vdd}
T {NOR series pull-up} 1770 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -260 0 0 {name=M27 model=sg13_lv_nmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {lab_pin.sym} 1700 -290 0 0 {name=l105 lab=p2d}
C {lab_pin.sym} 1660 -260 0 1 {name=l106 lab=p2db}
C {lab_pin.sym} 1700 -230 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1700 -260 0 0 {name=l108 lab=vss}
T {drives the S2 and S8 gates} 1770 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -120 0 0 {name=M28 model=sg13_lv_pmos spiceprefix=X l=0.13u w=2u ng=1 m=1}
C {lab_pin.sym} 1700 -90 0 0 {name=l109 lab=p2d}
C {lab_pin.sym} 1660 -120 0 1 {name=l110 lab=p2db}
C {lab_pin.sym} 1700 -150 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1700 -120 0 0 {name=l112 lab=vdd}
T {twice the NMOS} 1770 -130 0 0 0.25 0.25 {}
T {S1 INPUT SAMPLING, PHI1D} 1620 140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 300 0 0 {name=M29 model=sg13_lv_nmos spiceprefix=X l=0.5u w=0.5u ng=1 m=1}
C {lab_pin.sym} 1700 270 0 0 {name=l113 lab=vin}
C {lab_pin.sym} 1660 300 0 1 {name=l114 lab=p1d}
C {lab_pin.sym} 1700 330 0 0 {name=l115 lab=bp1}
C {lab_pin.sym} 1700 300 0 0 {name=l116 lab=vss}
T {40 kOhm at slow with the PMOS, long channel for the low threshold} 1770 290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 440 0 0 {name=M30 model=sg13_lv_pmos spiceprefix=X l=0.5u w=1u ng=1 m=1}
C {lab_pin.sym} 1700 470 0 0 {name=l117 lab=vin}
C {lab_pin.sym} 1660 440 0 1 {name=l118 lab=p1db}
C {lab_pin.sym} 1700 410 0 0 {name=l119 lab=bp1}
C {lab_pin.sym} 1700 440 0 0 {name=l120 lab=vdd}
T {PMOS half of the gate} 1770 430 0 0 0.25 0.25 {}
T {S2 CS1 TO VCM, PHI2D} 1620 700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 860 0 0 {name=M31 model=sg13_lv_nmos spiceprefix=X l=0.5u w=2u ng=1 m=1}
C {lab_pin.sym} 1700 830 0 0 {name=l121 lab=vcm}
C {lab_pin.sym} 1660 860 0 1 {name=l122 lab=p2d}
C {lab_pin.sym} 1700 890 0 0 {name=l123 lab=bp1}
C {lab_pin.sym} 1700 860 0 0 {name=l124 lab=vss}
T {8 kOhm at slow, matched to S8} 1770 850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1000 0 0 {name=M32 model=sg13_lv_pmos spiceprefix=X l=0.5u w=4u ng=1 m=1}
C {lab_pin.sym} 1700 1030 0 0 {name=l125 lab=vcm}
C {lab_pin.sym} 1660 1000 0 1 {name=l126 lab=p2db}
C {lab_pin.sym} 1700 970 0 0 {name=l127 lab=bp1}
C {lab_pin.sym} 1700 1000 0 0 {name=l128 lab=vdd}
T {PMOS half of the gate} 1770 990 0 0 0.25 0.25 {}
T {S3 CS1 TOP PLATE TO VDD, PHI1} 2180 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -260 0 0 {name=M33 model=sg13_lv_pmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 2260 -230 0 0 {name=l129 lab=tp1}
C {lab_pin.sym} 2220 -260 0 1 {name=l130 lab=p1b}
C {lab_pin.sym} 2260 -290 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 2260 -260 0 0 {name=l132 lab=vdd}
T {rail switch with full drive, small for low injection} 2330 -270 0 0 0.25 0.25 {}
T {S4 CS1 TOP PLATE TO VX, PHI2} 2180 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 160 0 0 {name=M34 model=sg13_lv_pmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 2260 190 0 0 {name=l133 lab=tp1}
C {lab_pin.sym} 2220 160 0 1 {name=l134 lab=p2b}
C {lab_pin.sym} 2260 130 0 0 {name=l135 lab=vx}
C {lab_pin.sym} 2260 160 0 0 {name=l136 lab=vdd}
T {rail switch, same size as S3} 2330 150 0 0 0.25 0.25 {}
T {S5 CS2 TOP PLATE TO VDD, PHI1} 2180 420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 580 0 0 {name=M35 model=sg13_lv_pmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 2260 610 0 0 {name=l137 lab=tp2}
C {lab_pin.sym} 2220 580 0 1 {name=l138 lab=p1b}
C {lab_pin.sym} 2260 550 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 2260 580 0 0 {name=l140 lab=vdd}
T {rail switch, as S3} 2330 570 0 0 0.25 0.25 {}
T {S6 CS2 TO VCM, PHI1D} 2180 840 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1000 0 0 {name=M36 model=sg13_lv_nmos spiceprefix=X l=0.5u w=0.5u ng=1 m=1}
C {lab_pin.sym} 2260 970 0 0 {name=l141 lab=vcm}
C {lab_pin.sym} 2220 1000 0 1 {name=l142 lab=p1d}
C {lab_pin.sym} 2260 1030 0 0 {name=l143 lab=bp2}
C {lab_pin.sym} 2260 1000 0 0 {name=l144 lab=vss}
T {40 kOhm at slow, as S1} 2330 990 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1140 0 0 {name=M37 model=sg13_lv_pmos spiceprefix=X l=0.5u w=1u ng=1 m=1}
C {lab_pin.sym} 2260 1170 0 0 {name=l145 lab=vcm}
C {lab_pin.sym} 2220 1140 0 1 {name=l146 lab=p1db}
C {lab_pin.sym} 2260 1110 0 0 {name=l147 lab=bp2}
C {lab_pin.sym} 2260 1140 0 0 {name=l148 lab=vdd}
T {PMOS half of the gate} 2330 1130 0 0 0.25 0.25 {}
T {S7 CS2 TOP PLATE TO VX, PHI2} 2740 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -260 0 0 {name=M38 model=sg13_lv_pmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 2820 -230 0 0 {name=l149 lab=tp2}
C {lab_pin.sym} 2780 -260 0 1 {name=l150 lab=p2b}
C {lab_pin.sym} 2820 -290 0 0 {name=l151 lab=vx}
C {lab_pin.sym} 2820 -260 0 0 {name=l152 lab=vdd}
T {rail switch, as S4} 2890 -270 0 0 0.25 0.25 {}
T {S8 CS2 TO VOUT, PHI2D} 2740 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 160 0 0 {name=M39 model=sg13_lv_nmos spiceprefix=X l=0.5u w=2u ng=1 m=1}
C {lab_pin.sym} 2820 130 0 0 {name=l153 lab=vout}
C {lab_pin.sym} 2780 160 0 1 {name=l154 lab=p2d}
C {lab_pin.sym} 2820 190 0 0 {name=l155 lab=bp2}
C {lab_pin.sym} 2820 160 0 0 {name=l156 lab=vss}
T {8 kOhm at slow, matched to S2} 2890 150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 300 0 0 {name=M40 model=sg13_lv_pmos spiceprefix=X l=0.5u w=4u ng=1 m=1}
C {lab_pin.sym} 2820 330 0 0 {name=l157 lab=vout}
C {lab_pin.sym} 2780 300 0 1 {name=l158 lab=p2db}
C {lab_pin.sym} 2820 270 0 0 {name=l159 lab=bp2}
C {lab_pin.sym} 2820 300 0 0 {name=l160 lab=vdd}
T {PMOS half of the gate} 2890 290 0 0 0.25 0.25 {}
T {CAPACITORS, TOP PLATE ON THE VX SIDE} 2740 560 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 2800 720 0 0 {name=C1 model=cap_cmim spiceprefix=X w=8.11u l=8.11u m=1}
C {lab_pin.sym} 2800 690 0 0 {name=l161 lab=tp1}
C {lab_pin.sym} 2800 750 0 0 {name=l162 lab=bp1}
T {Cs1, 0.1 pF unit} 2890 710 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2800 860 0 0 {name=C2 model=cap_cmim spiceprefix=X w=8.11u l=8.11u m=1}
C {lab_pin.sym} 2800 830 0 0 {name=l163 lab=tp2}
C {lab_pin.sym} 2800 890 0 0 {name=l164 lab=bp2}
T {Cs2, one unit} 2890 850 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2800 1000 0 0 {name=C3 model=cap_cmim spiceprefix=X w=8.11u l=8.11u m=1}
C {lab_pin.sym} 2800 970 0 0 {name=l165 lab=vx}
C {lab_pin.sym} 2800 1030 0 0 {name=l166 lab=vout}
T {Cf, unit 1 of 5} 2890 990 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2800 1140 0 0 {name=C4 model=cap_cmim spiceprefix=X w=8.11u l=8.11u m=1}
C {lab_pin.sym} 2800 1110 0 0 {name=l167 lab=vx}
C {lab_pin.sym} 2800 1170 0 0 {name=l168 lab=vout}
T {Cf, unit 2 of 5} 2890 1130 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3360 -400 0 0 {name=C5 model=cap_cmim spiceprefix=X w=8.11u l=8.11u m=1}
C {lab_pin.sym} 3360 -430 0 0 {name=l169 lab=vx}
C {lab_pin.sym} 3360 -370 0 0 {name=l170 lab=vout}
T {Cf, unit 3 of 5} 3450 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3360 -260 0 0 {name=C6 model=cap_cmim spiceprefix=X w=8.11u l=8.11u m=1}
C {lab_pin.sym} 3360 -290 0 0 {name=l171 lab=vx}
C {lab_pin.sym} 3360 -230 0 0 {name=l172 lab=vout}
T {Cf, unit 4 of 5} 3450 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3360 -120 0 0 {name=C7 model=cap_cmim spiceprefix=X w=8.11u l=8.11u m=1}
C {lab_pin.sym} 3360 -150 0 0 {name=l173 lab=vx}
C {lab_pin.sym} 3360 -90 0 0 {name=l174 lab=vout}
T {Cf, unit 5 of 5} 3450 -130 0 0 0.25 0.25 {}
T {VCM DECOUPLING} 3300 140 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 3360 300 0 0 {name=C20 model=cap_cmim spiceprefix=X w=18.2u l=18.2u m=1}
C {lab_pin.sym} 3360 270 0 0 {name=l175 lab=vcm}
C {lab_pin.sym} 3360 330 0 0 {name=l176 lab=vss}
T {0.5 pF holds vcm against the S2 charge step, which the 1 kOhm pin impedance would pass} 3450 290 0 0 0.25 0.25 {}
T {WIRE AND BOTTOM-PLATE ESTIMATES} 3300 560 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 3360 720 0 0 {name=C8 model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 3360 690 0 0 {name=l177 lab=bp1}
C {lab_pin.sym} 3360 750 0 0 {name=l178 lab=vss}
T {Cs1 bottom plate and wire} 3450 710 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3360 860 0 0 {name=C9 model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 3360 830 0 0 {name=l179 lab=bp2}
C {lab_pin.sym} 3360 890 0 0 {name=l180 lab=vss}
T {Cs2 bottom plate and wire} 3450 850 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3360 1000 0 0 {name=C10 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 3360 970 0 0 {name=l181 lab=tp1}
C {lab_pin.sym} 3360 1030 0 0 {name=l182 lab=vss}
T {Cs1 top plate wire} 3450 990 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3360 1140 0 0 {name=C11 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 3360 1110 0 0 {name=l183 lab=tp2}
C {lab_pin.sym} 3360 1170 0 0 {name=l184 lab=vss}
T {Cs2 top plate wire} 3450 1130 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3920 -400 0 0 {name=C12 model=cparasitic spiceprefix=X C=8f}
C {lab_pin.sym} 3920 -430 0 0 {name=l185 lab=vx}
C {lab_pin.sym} 3920 -370 0 0 {name=l186 lab=vss}
T {vx wire to the comparator} 4010 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3920 -260 0 0 {name=C13 model=cparasitic spiceprefix=X C=12f}
C {lab_pin.sym} 3920 -290 0 0 {name=l187 lab=vout}
C {lab_pin.sym} 3920 -230 0 0 {name=l188 lab=vss}
T {Cf bottom plates and output wire} 4010 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3920 -120 0 0 {name=C14 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 3920 -150 0 0 {name=l189 lab=p1d}
C {lab_pin.sym} 3920 -90 0 0 {name=l190 lab=vss}
T {phase wire} 4010 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3920 20 0 0 {name=C15 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 3920 -10 0 0 {name=l191 lab=p1db}
C {lab_pin.sym} 3920 50 0 0 {name=l192 lab=vss}
T {phase wire} 4010 10 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3920 160 0 0 {name=C16 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 3920 130 0 0 {name=l193 lab=p2d}
C {lab_pin.sym} 3920 190 0 0 {name=l194 lab=vss}
T {phase wire} 4010 150 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3920 300 0 0 {name=C17 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 3920 270 0 0 {name=l195 lab=p2db}
C {lab_pin.sym} 3920 330 0 0 {name=l196 lab=vss}
T {phase wire} 4010 290 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3920 440 0 0 {name=C18 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 3920 410 0 0 {name=l197 lab=p1b}
C {lab_pin.sym} 3920 470 0 0 {name=l198 lab=vss}
T {phase wire} 4010 430 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3920 580 0 0 {name=C19 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 3920 550 0 0 {name=l199 lab=p2b}
C {lab_pin.sym} 3920 610 0 0 {name=l200 lab=vss}
T {phase wire} 4010 570 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3920 720 0 0 {name=C21 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 3920 690 0 0 {name=l201 lab=p1}
C {lab_pin.sym} 3920 750 0 0 {name=l202 lab=vss}
T {buffer wire} 4010 710 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3920 860 0 0 {name=C22 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 3920 830 0 0 {name=l203 lab=p2}
C {lab_pin.sym} 3920 890 0 0 {name=l204 lab=vss}
T {buffer wire} 4010 850 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3920 1000 0 0 {name=C23 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 3920 970 0 0 {name=l205 lab=p1x1}
C {lab_pin.sym} 3920 1030 0 0 {name=l206 lab=vss}
T {delay wire} 4010 990 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3920 1140 0 0 {name=C24 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 3920 1110 0 0 {name=l207 lab=p1x2}
C {lab_pin.sym} 3920 1170 0 0 {name=l208 lab=vss}
T {delay wire} 4010 1130 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 4480 -400 0 0 {name=C25 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 4480 -430 0 0 {name=l209 lab=p2x1}
C {lab_pin.sym} 4480 -370 0 0 {name=l210 lab=vss}
T {delay wire} 4570 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 4480 -260 0 0 {name=C26 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 4480 -290 0 0 {name=l211 lab=p2x2}
C {lab_pin.sym} 4480 -230 0 0 {name=l212 lab=vss}
T {delay wire} 4570 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 4480 -120 0 0 {name=C27 model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 4480 -150 0 0 {name=l213 lab=vin}
C {lab_pin.sym} 4480 -90 0 0 {name=l214 lab=vss}
T {input wire to S1} 4570 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 4480 20 0 0 {name=C28 model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 4480 -10 0 0 {name=l215 lab=vcm}
C {lab_pin.sym} 4480 50 0 0 {name=l216 lab=vss}
T {vcm wire to S2 and S6} 4570 10 0 0 0.25 0.25 {}
