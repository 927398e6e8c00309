v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Placed by tools/place_schematic.py} -200 -480 0 0 0.3 0.3 {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=inp}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=inn}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=en1}
C {ipin.sym} -200 -300 0 0 {name=p6 lab=en23}
C {ipin.sym} -200 -280 0 0 {name=p7 lab=vbn}
C {opin.sym} -200 -260 0 0 {name=p8 lab=outp}
C {opin.sym} -200 -240 0 0 {name=p9 lab=outn}
T {FIRST STAGE (en1)} -60 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -260 0 0 {name=M1A model=sg13_lv_nmos spiceprefix=X l=0.13u w=3.5u ng=1 m=1}
C {lab_pin.sym} 20 -290 0 0 {name=l1 lab=a1n}
C {lab_pin.sym} -20 -260 0 1 {name=l2 lab=inp}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=s1}
C {lab_pin.sym} 20 -260 0 0 {name=l4 lab=vss}
T {4 uA/um keeps VGS above the load drop at fast, where the gates sit at vdd} 90 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=M1B model=sg13_lv_nmos spiceprefix=X l=0.13u w=3.5u ng=1 m=1}
C {lab_pin.sym} 20 -150 0 0 {name=l5 lab=a1p}
C {lab_pin.sym} -20 -120 0 1 {name=l6 lab=inn}
C {lab_pin.sym} 20 -90 0 0 {name=l7 lab=s1}
C {lab_pin.sym} 20 -120 0 0 {name=l8 lab=vss}
T {matched to XM1A} 90 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 20 0 0 {name=R1A model=rppd spiceprefix=X w=0.5u l=24.46u b=0 m=1 body=vss}
C {lab_pin.sym} 0 -10 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 0 50 0 0 {name=l10 lab=a1n}
T {12.9 kOhm, 0.18 V drop at 14 uA: more puts XM1A in triode at fast} 90 10 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 160 0 0 {name=R1B model=rppd spiceprefix=X w=0.5u l=24.46u b=0 m=1 body=vss}
C {lab_pin.sym} 0 130 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 0 190 0 0 {name=l12 lab=a1p}
T {matched to XR1A} 90 150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=S1 model=sg13_lv_nmos spiceprefix=X l=0.13u w=4u ng=1 m=1}
C {lab_pin.sym} 20 270 0 0 {name=l13 lab=s1}
C {lab_pin.sym} -20 300 0 1 {name=l14 lab=en1}
C {lab_pin.sym} 20 330 0 0 {name=l15 lab=t1}
C {lab_pin.sym} 20 300 0 0 {name=l16 lab=vss}
T {switch above the tail, so the tail gate charge on vbn hardly moves} 90 290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=T1 model=sg13_lv_nmos spiceprefix=X l=1u w=28u ng=28 m=1}
C {lab_pin.sym} 20 410 0 0 {name=l17 lab=t1}
C {lab_pin.sym} -20 440 0 1 {name=l18 lab=vbn}
C {lab_pin.sym} 20 470 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 440 0 0 {name=l20 lab=vss}
T {28 uA, 28 fingers of the vbn unit} 90 430 0 0 0.25 0.25 {}
T {SECOND STAGE (en23)} -60 700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 860 0 0 {name=M2A model=sg13_lv_nmos spiceprefix=X l=0.13u w=6u ng=1 m=1}
C {lab_pin.sym} 20 830 0 0 {name=l21 lab=a2n}
C {lab_pin.sym} -20 860 0 1 {name=l22 lab=a1p}
C {lab_pin.sym} 20 890 0 0 {name=l23 lab=s2}
C {lab_pin.sym} 20 860 0 0 {name=l24 lab=vss}
T {2 uA/um, narrow for a small Miller load on stage 1} 90 850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M2B model=sg13_lv_nmos spiceprefix=X l=0.13u w=6u ng=1 m=1}
C {lab_pin.sym} 20 970 0 0 {name=l25 lab=a2p}
C {lab_pin.sym} -20 1000 0 1 {name=l26 lab=a1n}
C {lab_pin.sym} 20 1030 0 0 {name=l27 lab=s2}
C {lab_pin.sym} 20 1000 0 0 {name=l28 lab=vss}
T {matched to XM2A} 90 990 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1140 0 0 {name=N2A model=sg13_lv_nmos spiceprefix=X l=0.13u w=3.6u ng=1 m=1}
C {lab_pin.sym} 20 1110 0 0 {name=l29 lab=a2p}
C {lab_pin.sym} -20 1140 0 1 {name=l30 lab=a1p}
C {lab_pin.sym} 20 1170 0 0 {name=l31 lab=a2p}
C {lab_pin.sym} 20 1140 0 0 {name=l32 lab=vss}
T {cross-coupled overlap capacitance cancels most of the XM2A Miller load} 90 1130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -400 0 0 {name=N2B model=sg13_lv_nmos spiceprefix=X l=0.13u w=3.6u ng=1 m=1}
C {lab_pin.sym} 580 -430 0 0 {name=l33 lab=a2n}
C {lab_pin.sym} 540 -400 0 1 {name=l34 lab=a1n}
C {lab_pin.sym} 580 -370 0 0 {name=l35 lab=a2n}
C {lab_pin.sym} 580 -400 0 0 {name=l36 lab=vss}
T {matched to XN2A} 650 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 560 -260 0 0 {name=R2A model=rppd spiceprefix=X w=0.5u l=47.81u b=0 m=1 body=vss}
C {lab_pin.sym} 560 -290 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 560 -230 0 0 {name=l38 lab=a2n}
T {25 kOhm, 0.3 V drop at 12 uA} 650 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 560 -120 0 0 {name=R2B model=rppd spiceprefix=X w=0.5u l=47.81u b=0 m=1 body=vss}
C {lab_pin.sym} 560 -150 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 560 -90 0 0 {name=l40 lab=a2p}
T {matched to XR2A} 650 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 20 0 0 {name=S2 model=sg13_lv_nmos spiceprefix=X l=0.13u w=4u ng=1 m=1}
C {lab_pin.sym} 580 -10 0 0 {name=l41 lab=s2}
C {lab_pin.sym} 540 20 0 1 {name=l42 lab=en23}
C {lab_pin.sym} 580 50 0 0 {name=l43 lab=t2}
C {lab_pin.sym} 580 20 0 0 {name=l44 lab=vss}
T {switch above the tail} 650 10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 160 0 0 {name=T2 model=sg13_lv_nmos spiceprefix=X l=1u w=24u ng=24 m=1}
C {lab_pin.sym} 580 130 0 0 {name=l45 lab=t2}
C {lab_pin.sym} 540 160 0 1 {name=l46 lab=vbn}
C {lab_pin.sym} 580 190 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 580 160 0 0 {name=l48 lab=vss}
T {24 uA for bandwidth} 650 150 0 0 0.25 0.25 {}
T {THIRD STAGE (en23)} 500 420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 580 0 0 {name=M3A model=sg13_lv_nmos spiceprefix=X l=0.13u w=6u ng=1 m=1}
C {lab_pin.sym} 580 550 0 0 {name=l49 lab=a3n}
C {lab_pin.sym} 540 580 0 1 {name=l50 lab=a2p}
C {lab_pin.sym} 580 610 0 0 {name=l51 lab=s3}
C {lab_pin.sym} 580 580 0 0 {name=l52 lab=vss}
T {as XM2A} 650 570 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 720 0 0 {name=M3B model=sg13_lv_nmos spiceprefix=X l=0.13u w=6u ng=1 m=1}
C {lab_pin.sym} 580 690 0 0 {name=l53 lab=a3p}
C {lab_pin.sym} 540 720 0 1 {name=l54 lab=a2n}
C {lab_pin.sym} 580 750 0 0 {name=l55 lab=s3}
C {lab_pin.sym} 580 720 0 0 {name=l56 lab=vss}
T {matched to XM3A} 650 710 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 860 0 0 {name=N3A model=sg13_lv_nmos spiceprefix=X l=0.13u w=3.6u ng=1 m=1}
C {lab_pin.sym} 580 830 0 0 {name=l57 lab=a3p}
C {lab_pin.sym} 540 860 0 1 {name=l58 lab=a2p}
C {lab_pin.sym} 580 890 0 0 {name=l59 lab=a3p}
C {lab_pin.sym} 580 860 0 0 {name=l60 lab=vss}
T {as XN2A} 650 850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1000 0 0 {name=N3B model=sg13_lv_nmos spiceprefix=X l=0.13u w=3.6u ng=1 m=1}
C {lab_pin.sym} 580 970 0 0 {name=l61 lab=a3n}
C {lab_pin.sym} 540 1000 0 1 {name=l62 lab=a2n}
C {lab_pin.sym} 580 1030 0 0 {name=l63 lab=a3n}
C {lab_pin.sym} 580 1000 0 0 {name=l64 lab=vss}
T {matched to XN3A} 650 990 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 560 1140 0 0 {name=R3A model=rppd spiceprefix=X w=0.5u l=47.81u b=0 m=1 body=vss}
C {lab_pin.sym} 560 1110 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 560 1170 0 0 {name=l66 lab=a3n}
T {25 kOhm, 0.3 V drop at 12 uA} 650 1130 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1120 -400 0 0 {name=R3B model=rppd spiceprefix=X w=0.5u l=47.81u b=0 m=1 body=vss}
C {lab_pin.sym} 1120 -430 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1120 -370 0 0 {name=l68 lab=a3p}
T {matched to XR3A} 1210 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -260 0 0 {name=S3 model=sg13_lv_nmos spiceprefix=X l=0.13u w=4u ng=1 m=1}
C {lab_pin.sym} 1140 -290 0 0 {name=l69 lab=s3}
C {lab_pin.sym} 1100 -260 0 1 {name=l70 lab=en23}
C {lab_pin.sym} 1140 -230 0 0 {name=l71 lab=t3}
C {lab_pin.sym} 1140 -260 0 0 {name=l72 lab=vss}
T {switch above the tail} 1210 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -120 0 0 {name=T3 model=sg13_lv_nmos spiceprefix=X l=1u w=24u ng=24 m=1}
C {lab_pin.sym} 1140 -150 0 0 {name=l73 lab=t3}
C {lab_pin.sym} 1100 -120 0 1 {name=l74 lab=vbn}
C {lab_pin.sym} 1140 -90 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1140 -120 0 0 {name=l76 lab=vss}
T {24 uA} 1210 -130 0 0 0.25 0.25 {}
T {LEVEL CONVERTER (en23)} 1060 140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 300 0 0 {name=LA model=sg13_lv_nmos spiceprefix=X l=0.13u w=1.5u ng=1 m=1}
C {lab_pin.sym} 1140 270 0 0 {name=l77 lab=ld}
C {lab_pin.sym} 1100 300 0 1 {name=l78 lab=a3p}
C {lab_pin.sym} 1140 330 0 0 {name=l79 lab=sl}
C {lab_pin.sym} 1140 300 0 0 {name=l80 lab=vss}
T {8 uA/um, small gate load on stage 3} 1210 290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 440 0 0 {name=LB model=sg13_lv_nmos spiceprefix=X l=0.13u w=1.5u ng=1 m=1}
C {lab_pin.sym} 1140 410 0 0 {name=l81 lab=yp}
C {lab_pin.sym} 1100 440 0 1 {name=l82 lab=a3n}
C {lab_pin.sym} 1140 470 0 0 {name=l83 lab=sl}
C {lab_pin.sym} 1140 440 0 0 {name=l84 lab=vss}
T {matched to XLA} 1210 430 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 580 0 0 {name=LD model=sg13_lv_pmos spiceprefix=X l=0.13u w=1.5u ng=1 m=1}
C {lab_pin.sym} 1140 610 0 0 {name=l85 lab=ld}
C {lab_pin.sym} 1100 580 0 1 {name=l86 lab=ld}
C {lab_pin.sym} 1140 550 0 0 {name=l87 lab=lh}
C {lab_pin.sym} 1140 580 0 0 {name=l88 lab=vdd}
T {mirror diode} 1210 570 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 720 0 0 {name=LM model=sg13_lv_pmos spiceprefix=X l=0.13u w=1.5u ng=1 m=1}
C {lab_pin.sym} 1140 750 0 0 {name=l89 lab=yp}
C {lab_pin.sym} 1100 720 0 1 {name=l90 lab=ld}
C {lab_pin.sym} 1140 690 0 0 {name=l91 lab=lh}
C {lab_pin.sym} 1140 720 0 0 {name=l92 lab=vdd}
T {mirror output, matched to XLD} 1210 710 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 860 0 0 {name=LH model=sg13_lv_pmos spiceprefix=X l=0.13u w=2u ng=1 m=1}
C {lab_pin.sym} 1140 890 0 0 {name=l93 lab=lh}
C {lab_pin.sym} 1100 860 0 1 {name=l94 lab=enb}
C {lab_pin.sym} 1140 830 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1140 860 0 0 {name=l96 lab=vdd}
T {cuts the mirror supply when off, so XLR draws no current} 1210 850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1000 0 0 {name=LR model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.3u ng=1 m=1}
C {lab_pin.sym} 1140 970 0 0 {name=l97 lab=yp}
C {lab_pin.sym} 1100 1000 0 1 {name=l98 lab=enb}
C {lab_pin.sym} 1140 1030 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1140 1000 0 0 {name=l100 lab=vss}
T {holds yp low when off} 1210 990 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1140 0 0 {name=SL model=sg13_lv_nmos spiceprefix=X l=0.13u w=4u ng=1 m=1}
C {lab_pin.sym} 1140 1110 0 0 {name=l101 lab=sl}
C {lab_pin.sym} 1100 1140 0 1 {name=l102 lab=en23}
C {lab_pin.sym} 1140 1170 0 0 {name=l103 lab=tl}
C {lab_pin.sym} 1140 1140 0 0 {name=l104 lab=vss}
T {switch above the tail} 1210 1130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -400 0 0 {name=TL model=sg13_lv_nmos spiceprefix=X l=1u w=24u ng=24 m=1}
C {lab_pin.sym} 1700 -430 0 0 {name=l105 lab=tl}
C {lab_pin.sym} 1660 -400 0 1 {name=l106 lab=vbn}
C {lab_pin.sym} 1700 -370 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1700 -400 0 0 {name=l108 lab=vss}
T {24 uA} 1770 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -260 0 0 {name=CP model=sg13_lv_pmos spiceprefix=X l=0.13u w=1.5u ng=1 m=1}
C {lab_pin.sym} 1700 -230 0 0 {name=l109 lab=z}
C {lab_pin.sym} 1660 -260 0 1 {name=l110 lab=yp}
C {lab_pin.sym} 1700 -290 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1700 -260 0 0 {name=l112 lab=vdd}
T {copy of XLD: at balance it carries 12 uA, so the threshold tracks ld at every corner} 1770 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -120 0 0 {name=SC model=sg13_lv_nmos spiceprefix=X l=0.13u w=4u ng=1 m=1}
C {lab_pin.sym} 1700 -150 0 0 {name=l113 lab=z}
C {lab_pin.sym} 1660 -120 0 1 {name=l114 lab=en23}
C {lab_pin.sym} 1700 -90 0 0 {name=l115 lab=tc}
C {lab_pin.sym} 1700 -120 0 0 {name=l116 lab=vss}
T {switch above the sink} 1770 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 20 0 0 {name=TC model=sg13_lv_nmos spiceprefix=X l=1u w=12u ng=12 m=1}
C {lab_pin.sym} 1700 -10 0 0 {name=l117 lab=tc}
C {lab_pin.sym} 1660 20 0 1 {name=l118 lab=vbn}
C {lab_pin.sym} 1700 50 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1700 20 0 0 {name=l120 lab=vss}
T {12 uA sink, half the converter tail} 1770 10 0 0 0.25 0.25 {}
T {BUFFERS AND GATING} 1620 280 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 440 0 0 {name=IN model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.3u ng=1 m=1}
C {lab_pin.sym} 1700 410 0 0 {name=l121 lab=yb}
C {lab_pin.sym} 1660 440 0 1 {name=l122 lab=z}
C {lab_pin.sym} 1700 470 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 1700 440 0 0 {name=l124 lab=vss}
T {minimum, light load on z} 1770 430 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 580 0 0 {name=IP model=sg13_lv_pmos spiceprefix=X l=0.13u w=0.6u ng=1 m=1}
C {lab_pin.sym} 1700 610 0 0 {name=l125 lab=yb}
C {lab_pin.sym} 1660 580 0 1 {name=l126 lab=z}
C {lab_pin.sym} 1700 550 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 1700 580 0 0 {name=l128 lab=vdd}
T {see XIN} 1770 570 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 720 0 0 {name=PN1 model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.3u ng=1 m=1}
C {lab_pin.sym} 1700 690 0 0 {name=l129 lab=outp}
C {lab_pin.sym} 1660 720 0 1 {name=l130 lab=z}
C {lab_pin.sym} 1700 750 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1700 720 0 0 {name=l132 lab=vss}
T {NOR with enb, outp low while off} 1770 710 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 860 0 0 {name=PN2 model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.3u ng=1 m=1}
C {lab_pin.sym} 1700 830 0 0 {name=l133 lab=outp}
C {lab_pin.sym} 1660 860 0 1 {name=l134 lab=enb}
C {lab_pin.sym} 1700 890 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1700 860 0 0 {name=l136 lab=vss}
T {see XPN1} 1770 850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1000 0 0 {name=PP1 model=sg13_lv_pmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {lab_pin.sym} 1700 1030 0 0 {name=l137 lab=outpx}
C {lab_pin.sym} 1660 1000 0 1 {name=l138 lab=z}
C {lab_pin.sym} 1700 970 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 1700 1000 0 0 {name=l140 lab=vdd}
T {series pull-up for two inverter inputs and the wire} 1770 990 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1140 0 0 {name=PP2 model=sg13_lv_pmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {lab_pin.sym} 1700 1170 0 0 {name=l141 lab=outp}
C {lab_pin.sym} 1660 1140 0 1 {name=l142 lab=enb}
C {lab_pin.sym} 1700 1110 0 0 {name=l143 lab=outpx}
C {lab_pin.sym} 1700 1140 0 0 {name=l144 lab=vdd}
T {see XPP1} 1770 1130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -400 0 0 {name=QN1 model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.3u ng=1 m=1}
C {lab_pin.sym} 2260 -430 0 0 {name=l145 lab=outn}
C {lab_pin.sym} 2220 -400 0 1 {name=l146 lab=yb}
C {lab_pin.sym} 2260 -370 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 2260 -400 0 0 {name=l148 lab=vss}
T {NOR with enb, outn low while off} 2330 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -260 0 0 {name=QN2 model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.3u ng=1 m=1}
C {lab_pin.sym} 2260 -290 0 0 {name=l149 lab=outn}
C {lab_pin.sym} 2220 -260 0 1 {name=l150 lab=enb}
C {lab_pin.sym} 2260 -230 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 2260 -260 0 0 {name=l152 lab=vss}
T {see XQN1} 2330 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -120 0 0 {name=QP1 model=sg13_lv_pmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {lab_pin.sym} 2260 -90 0 0 {name=l153 lab=outnx}
C {lab_pin.sym} 2220 -120 0 1 {name=l154 lab=yb}
C {lab_pin.sym} 2260 -150 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 2260 -120 0 0 {name=l156 lab=vdd}
T {as XPP1} 2330 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 20 0 0 {name=QP2 model=sg13_lv_pmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {lab_pin.sym} 2260 50 0 0 {name=l157 lab=outn}
C {lab_pin.sym} 2220 20 0 1 {name=l158 lab=enb}
C {lab_pin.sym} 2260 -10 0 0 {name=l159 lab=outnx}
C {lab_pin.sym} 2260 20 0 0 {name=l160 lab=vdd}
T {see XQP1} 2330 10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 160 0 0 {name=EN model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.3u ng=1 m=1}
C {lab_pin.sym} 2260 130 0 0 {name=l161 lab=enb}
C {lab_pin.sym} 2220 160 0 1 {name=l162 lab=en23}
C {lab_pin.sym} 2260 190 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 2260 160 0 0 {name=l164 lab=vss}
T {enable inverter} 2330 150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 300 0 0 {name=EP model=sg13_lv_pmos spiceprefix=X l=0.13u w=0.6u ng=1 m=1}
C {lab_pin.sym} 2260 330 0 0 {name=l165 lab=enb}
C {lab_pin.sym} 2220 300 0 1 {name=l166 lab=en23}
C {lab_pin.sym} 2260 270 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 2260 300 0 0 {name=l168 lab=vdd}
T {see XEN} 2330 290 0 0 0.25 0.25 {}
T {WIRE LOADS} 2180 560 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 2240 720 0 0 {name=CINP model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 2240 690 0 0 {name=l169 lab=inp}
C {lab_pin.sym} 2240 750 0 0 {name=l170 lab=vss}
T {port} 2330 710 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2240 860 0 0 {name=CINN model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 2240 830 0 0 {name=l171 lab=inn}
C {lab_pin.sym} 2240 890 0 0 {name=l172 lab=vss}
T {port} 2330 850 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2240 1000 0 0 {name=CEN1 model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 2240 970 0 0 {name=l173 lab=en1}
C {lab_pin.sym} 2240 1030 0 0 {name=l174 lab=vss}
T {port} 2330 990 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2240 1140 0 0 {name=CEN23 model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 2240 1110 0 0 {name=l175 lab=en23}
C {lab_pin.sym} 2240 1170 0 0 {name=l176 lab=vss}
T {port} 2330 1130 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2800 -400 0 0 {name=CVBN model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 2800 -430 0 0 {name=l177 lab=vbn}
C {lab_pin.sym} 2800 -370 0 0 {name=l178 lab=vss}
T {port} 2890 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2800 -260 0 0 {name=COUTP model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 2800 -290 0 0 {name=l179 lab=outp}
C {lab_pin.sym} 2800 -230 0 0 {name=l180 lab=vss}
T {port} 2890 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2800 -120 0 0 {name=COUTN model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 2800 -150 0 0 {name=l181 lab=outn}
C {lab_pin.sym} 2800 -90 0 0 {name=l182 lab=vss}
T {port} 2890 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2800 20 0 0 {name=CA1P model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 2800 -10 0 0 {name=l183 lab=a1p}
C {lab_pin.sym} 2800 50 0 0 {name=l184 lab=vss}
T {local net} 2890 10 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2800 160 0 0 {name=CA1N model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 2800 130 0 0 {name=l185 lab=a1n}
C {lab_pin.sym} 2800 190 0 0 {name=l186 lab=vss}
T {local net} 2890 150 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2800 300 0 0 {name=CA2P model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 2800 270 0 0 {name=l187 lab=a2p}
C {lab_pin.sym} 2800 330 0 0 {name=l188 lab=vss}
T {local net} 2890 290 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2800 440 0 0 {name=CA2N model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 2800 410 0 0 {name=l189 lab=a2n}
C {lab_pin.sym} 2800 470 0 0 {name=l190 lab=vss}
T {local net} 2890 430 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2800 580 0 0 {name=CA3P model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 2800 550 0 0 {name=l191 lab=a3p}
C {lab_pin.sym} 2800 610 0 0 {name=l192 lab=vss}
T {local net} 2890 570 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2800 720 0 0 {name=CA3N model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 2800 690 0 0 {name=l193 lab=a3n}
C {lab_pin.sym} 2800 750 0 0 {name=l194 lab=vss}
T {local net} 2890 710 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2800 860 0 0 {name=CS1 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 2800 830 0 0 {name=l195 lab=s1}
C {lab_pin.sym} 2800 890 0 0 {name=l196 lab=vss}
T {local net} 2890 850 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2800 1000 0 0 {name=CS2 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 2800 970 0 0 {name=l197 lab=s2}
C {lab_pin.sym} 2800 1030 0 0 {name=l198 lab=vss}
T {local net} 2890 990 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2800 1140 0 0 {name=CS3 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 2800 1110 0 0 {name=l199 lab=s3}
C {lab_pin.sym} 2800 1170 0 0 {name=l200 lab=vss}
T {local net} 2890 1130 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3360 -400 0 0 {name=CSL model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 3360 -430 0 0 {name=l201 lab=sl}
C {lab_pin.sym} 3360 -370 0 0 {name=l202 lab=vss}
T {local net} 3450 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3360 -260 0 0 {name=CT1 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 3360 -290 0 0 {name=l203 lab=t1}
C {lab_pin.sym} 3360 -230 0 0 {name=l204 lab=vss}
T {local net} 3450 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3360 -120 0 0 {name=CT2 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 3360 -150 0 0 {name=l205 lab=t2}
C {lab_pin.sym} 3360 -90 0 0 {name=l206 lab=vss}
T {local net} 3450 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3360 20 0 0 {name=CT3 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 3360 -10 0 0 {name=l207 lab=t3}
C {lab_pin.sym} 3360 50 0 0 {name=l208 lab=vss}
T {local net} 3450 10 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3360 160 0 0 {name=CTL model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 3360 130 0 0 {name=l209 lab=tl}
C {lab_pin.sym} 3360 190 0 0 {name=l210 lab=vss}
T {local net} 3450 150 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3360 300 0 0 {name=CTC model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 3360 270 0 0 {name=l211 lab=tc}
C {lab_pin.sym} 3360 330 0 0 {name=l212 lab=vss}
T {local net} 3450 290 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3360 440 0 0 {name=CLD model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 3360 410 0 0 {name=l213 lab=ld}
C {lab_pin.sym} 3360 470 0 0 {name=l214 lab=vss}
T {local net} 3450 430 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3360 580 0 0 {name=CLH model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 3360 550 0 0 {name=l215 lab=lh}
C {lab_pin.sym} 3360 610 0 0 {name=l216 lab=vss}
T {local net} 3450 570 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3360 720 0 0 {name=CYP model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 3360 690 0 0 {name=l217 lab=yp}
C {lab_pin.sym} 3360 750 0 0 {name=l218 lab=vss}
T {local net} 3450 710 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3360 860 0 0 {name=CZ model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 3360 830 0 0 {name=l219 lab=z}
C {lab_pin.sym} 3360 890 0 0 {name=l220 lab=vss}
T {local net} 3450 850 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3360 1000 0 0 {name=CYB model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 3360 970 0 0 {name=l221 lab=yb}
C {lab_pin.sym} 3360 1030 0 0 {name=l222 lab=vss}
T {local net} 3450 990 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3360 1140 0 0 {name=CENB model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 3360 1110 0 0 {name=l223 lab=enb}
C {lab_pin.sym} 3360 1170 0 0 {name=l224 lab=vss}
T {local net} 3450 1130 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3920 -400 0 0 {name=CPX model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 3920 -430 0 0 {name=l225 lab=outpx}
C {lab_pin.sym} 3920 -370 0 0 {name=l226 lab=vss}
T {local net} 4010 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3920 -260 0 0 {name=CNX model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 3920 -290 0 0 {name=l227 lab=outnx}
C {lab_pin.sym} 3920 -230 0 0 {name=l228 lab=vss}
T {local net} 4010 -270 0 0 0.25 0.25 {}
