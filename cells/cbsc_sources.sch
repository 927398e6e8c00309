v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS REFERENCE} -40 -640 0 0 0.5 0.5 {}
T {SOURCES AND STEERING PAIRS} 960 -640 0 0 0.5 0.5 {}
T {COMPARATOR BIAS} 2420 -640 0 0 0.5 0.5 {}
T {THRESHOLD SHIFT SINKS} 2960 -640 0 0 0.5 0.5 {}
T {SHIFT SELECT INVERTERS} 5080 -640 0 0 0.5 0.5 {}
T {DOWN STEERING LOGIC} 900 700 0 0 0.5 0.5 {}
T {UP STEERING LOGIC} 2500 700 0 0 0.5 0.5 {}
T {WIRE ESTIMATES} 4960 500 0 0 0.5 0.5 {}
T {Mirror fingers are 1u/2u NMOS and 3u/2u PMOS, 0.1 uA each in weak inversion.
Cascode fingers are 0.25u NMOS and 0.5u PMOS, one for each mirror finger except on the fine sources.} -40 -580 0 0 0.25 0.25 {}
C {iopin.sym} -40 -480 0 1 {name=p1 lab=vdd}
C {iopin.sym} -40 480 0 1 {name=p2 lab=vss}
C {ipin.sym} -40 -60 0 0 {name=p3 lab=iref}
C {ipin.sym} 1340 0 0 1 {name=p4 lab=vcm}
C {ipin.sym} 5120 -30 0 0 {name=p5 lab=e1u}
C {ipin.sym} 5640 -30 0 0 {name=p6 lab=e2u}
C {ipin.sym} 5380 -30 0 0 {name=p7 lab=e1d}
C {ipin.sym} 5900 -30 0 0 {name=p8 lab=e2d}
C {ipin.sym} 980 1150 0 0 {name=p9 lab=s}
C {opin.sym} 1560 0 0 0 {name=p10 lab=vout}
C {opin.sym} 2720 0 0 0 {name=p11 lab=vbn}
C {iopin.sym} 4840 -40 0 0 {name=p12 lab=vth}
N -40 -480 640 -480 {lab=vdd}
N -40 480 640 480 {lab=vss}
N -40 -60 20 -60 {lab=iref}
N 20 -60 120 -60 {lab=iref}
N 120 -60 120 130 {lab=iref}
N 20 -60 20 320 {lab=iref}
N 20 320 80 320 {lab=iref}
N 120 190 120 290 {lab=ref_m}
N 120 350 120 480 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 160 0 0 {name=CREF model=sg13_lv_nmos spiceprefix=X l=0.5u w=5u ng=2 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 320 0 0 {name=MREF model=sg13_lv_nmos spiceprefix=X l=2u w=20u ng=20 m=1}
C {lab_pin.sym} 80 160 0 0 {name=l1 lab=vcasn}
C {lab_pin.sym} 120 160 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 120 320 0 1 {name=l3 lab=vss}
C {lab_wire.sym} 120 240 0 1 {name=l4 lab=ref_m}
N 280 -480 280 -390 {lab=vdd}
N 280 -330 280 -300 {lab=vcasp}
N 280 -300 280 290 {lab=vcasp}
N 240 -360 220 -360 {lab=vcasp}
N 220 -360 220 -300 {lab=vcasp}
N 220 -300 280 -300 {lab=vcasp}
N 280 350 280 480 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -360 0 0 {name=PDIODE model=sg13_lv_pmos spiceprefix=X l=4u w=0.5u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 320 0 0 {name=MLEG model=sg13_lv_nmos spiceprefix=X l=2u w=5u ng=5 m=1}
C {lab_pin.sym} 280 -360 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 240 320 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 280 320 0 1 {name=l7 lab=vss}
C {lab_wire.sym} 280 60 0 1 {name=l8 lab=vcasp}
T {Narrow and long, so vcasp sits one
saturation voltage below the PMOS mirror} 140 -440 0 0 0.2 0.2 {}
T {0.5 uA with no cascode,
so the bias cannot rest
at zero current} 140 390 0 0 0.2 0.2 {}
N 280 -300 420 -300 {lab=vcasp}
N 460 -480 460 -330 {lab=vdd}
N 460 -270 460 260 {lab=vcasn}
N 460 260 460 290 {lab=vcasn}
N 420 320 400 320 {lab=vcasn}
N 400 320 400 260 {lab=vcasn}
N 400 260 460 260 {lab=vcasn}
N 460 350 460 480 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -300 0 0 {name=PCOPY model=sg13_lv_pmos spiceprefix=X l=4u w=0.5u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 320 0 0 {name=NDIODE model=sg13_lv_nmos spiceprefix=X l=4u w=0.5u ng=1 m=1}
C {lab_pin.sym} 460 -300 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 460 320 0 1 {name=l10 lab=vss}
C {lab_wire.sym} 460 60 0 1 {name=l11 lab=vcasn}
T {Narrow and long, so the mirror drains
sit near 60 mV (3 kT/q) at -40 C} 330 390 0 0 0.2 0.2 {}
N 620 -480 620 -390 {lab=vdd}
N 620 -330 620 -230 {lab=pref_m}
N 620 -170 620 0 {lab=pbias}
N 620 0 620 130 {lab=pbias}
N 620 190 620 290 {lab=pleg_m}
N 620 350 620 480 {lab=vss}
N 580 -360 520 -360 {lab=pbias}
N 520 -360 520 0 {lab=pbias}
N 520 0 620 0 {lab=pbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -360 0 0 {name=MPREF model=sg13_lv_pmos spiceprefix=X l=2u w=30u ng=10 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=CPREF model=sg13_lv_pmos spiceprefix=X l=0.5u w=5u ng=2 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 160 0 0 {name=CPLEG model=sg13_lv_nmos spiceprefix=X l=0.5u w=2.5u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 320 0 0 {name=MPLEG model=sg13_lv_nmos spiceprefix=X l=2u w=10u ng=10 m=1}
C {lab_pin.sym} 620 -360 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l13 lab=vcasp}
C {lab_pin.sym} 620 -200 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 580 160 0 0 {name=l15 lab=vcasn}
C {lab_pin.sym} 620 160 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 580 320 0 0 {name=l17 lab=iref}
C {lab_pin.sym} 620 320 0 1 {name=l18 lab=vss}
C {lab_wire.sym} 620 -280 0 1 {name=l19 lab=pref_m}
C {lab_wire.sym} 620 60 0 1 {name=l20 lab=pbias}
C {lab_wire.sym} 620 240 0 1 {name=l21 lab=pleg_m}
N 980 -480 2300 -480 {lab=vdd}
N 980 480 2300 480 {lab=vss}
C {lab_pin.sym} 980 -480 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 980 480 0 0 {name=l23 lab=vss}
N 1020 -480 1020 -390 {lab=vdd}
N 1020 -330 1020 -250 {lab=up1_m}
N 1020 -190 1020 -140 {lab=up1_c}
N 1020 -140 1120 -140 {lab=up1_c}
N 1120 -140 1260 -140 {lab=up1_c}
N 1120 -140 1120 -110 {lab=up1_c}
N 1260 -140 1260 -110 {lab=up1_c}
N 1120 -50 1120 0 {lab=vout}
N 1120 0 1120 50 {lab=vout}
N 1060 0 1120 0 {lab=vout}
N 1260 -50 1260 0 {lab=vcm}
N 1260 0 1260 50 {lab=vcm}
N 1260 0 1340 0 {lab=vcm}
N 1300 -80 1420 -80 {lab=up1_offb}
N 1460 -110 1460 -130 {lab=vout}
N 1460 -130 1540 -130 {lab=vout}
N 1540 -130 1540 -30 {lab=vout}
N 1540 -30 1540 0 {lab=vout}
N 1460 -50 1460 -30 {lab=vout}
N 1460 -30 1540 -30 {lab=vout}
N 1540 0 1560 0 {lab=vout}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -360 0 0 {name=MU1 model=sg13_lv_pmos spiceprefix=X l=2u w=45u ng=15 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -220 0 0 {name=CU1 model=sg13_lv_pmos spiceprefix=X l=0.5u w=7.5u ng=3 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -80 0 0 {name=SOUTU1 model=sg13_lv_pmos spiceprefix=X l=0.13u w=0.6u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -80 0 1 {name=SDUMPU1 model=sg13_lv_pmos spiceprefix=X l=0.13u w=0.6u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -80 0 0 {name=DUMU1 model=sg13_lv_pmos spiceprefix=X l=0.13u w=0.45u ng=1 m=1}
C {lab_pin.sym} 980 -360 0 0 {name=l24 lab=pbias}
C {lab_pin.sym} 1020 -360 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 980 -220 0 0 {name=l26 lab=vcasp}
C {lab_pin.sym} 1020 -220 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1080 -80 0 0 {name=l28 lab=up1_onb}
C {lab_pin.sym} 1120 -80 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1260 -80 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 1460 -80 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l32 lab=vout}
C {lab_wire.sym} 1020 -290 0 1 {name=l33 lab=up1_m}
C {lab_wire.sym} 1190 -140 0 1 {name=l34 lab=up1_c}
C {lab_wire.sym} 1360 -80 0 1 {name=l35 lab=up1_offb}
T {Dummies on vout take the charge
of the vout switch when it opens} 1420 -200 0 0 0.2 0.2 {}
N 1020 480 1020 390 {lab=vss}
N 1020 330 1020 250 {lab=down1_m}
N 1020 190 1020 140 {lab=down1_c}
N 1020 140 1120 140 {lab=down1_c}
N 1120 140 1260 140 {lab=down1_c}
N 1120 140 1120 110 {lab=down1_c}
N 1260 140 1260 110 {lab=down1_c}
N 1300 80 1420 80 {lab=down1_off}
N 1460 110 1460 130 {lab=vout}
N 1460 130 1540 130 {lab=vout}
N 1540 130 1540 30 {lab=vout}
N 1540 30 1540 0 {lab=vout}
N 1460 50 1460 30 {lab=vout}
N 1460 30 1540 30 {lab=vout}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 360 0 0 {name=MD1 model=sg13_lv_nmos spiceprefix=X l=2u w=15u ng=15 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 220 0 0 {name=CD1 model=sg13_lv_nmos spiceprefix=X l=0.5u w=3.75u ng=3 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 80 0 0 {name=SOUTD1 model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.3u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 80 0 1 {name=SDUMPD1 model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.3u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 80 0 0 {name=DUMD1 model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.3u ng=1 m=1}
C {lab_pin.sym} 980 360 0 0 {name=l36 lab=iref}
C {lab_pin.sym} 1020 360 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 980 220 0 0 {name=l38 lab=vcasn}
C {lab_pin.sym} 1020 220 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1080 80 0 0 {name=l40 lab=down1_on}
C {lab_pin.sym} 1120 80 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1260 80 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 1460 80 0 1 {name=l43 lab=vss}
C {lab_wire.sym} 1020 290 0 1 {name=l44 lab=down1_m}
C {lab_wire.sym} 1190 140 0 1 {name=l45 lab=down1_c}
C {lab_wire.sym} 1360 80 0 1 {name=l46 lab=down1_off}
T {As wide as SOUTD1. At 0.45u it over-compensated
the handover at ff, 1.32 V and 85 C} 1380 170 0 0 0.2 0.2 {}
N 1720 -480 1720 -390 {lab=vdd}
N 1720 -330 1720 -250 {lab=up2_m}
N 1720 -190 1720 -140 {lab=up2_c}
N 1720 -140 1820 -140 {lab=up2_c}
N 1820 -140 1960 -140 {lab=up2_c}
N 1820 -140 1820 -110 {lab=up2_c}
N 1960 -140 1960 -110 {lab=up2_c}
N 1820 -50 1820 0 {lab=vout}
N 1820 0 1820 50 {lab=vout}
N 1760 0 1820 0 {lab=vout}
N 1960 -50 1960 0 {lab=vcm}
N 1960 0 1960 50 {lab=vcm}
N 1960 0 2040 0 {lab=vcm}
N 2000 -80 2120 -80 {lab=up2_offb}
N 2160 -110 2160 -130 {lab=vout}
N 2160 -130 2240 -130 {lab=vout}
N 2240 -130 2240 -30 {lab=vout}
N 2240 -30 2240 0 {lab=vout}
N 2160 -50 2160 -30 {lab=vout}
N 2160 -30 2240 -30 {lab=vout}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -360 0 0 {name=MU2 model=sg13_lv_pmos spiceprefix=X l=2u w=6u ng=2 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -220 0 0 {name=CU2 model=sg13_lv_pmos spiceprefix=X l=0.5u w=1u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -80 0 0 {name=SOUTU2 model=sg13_lv_pmos spiceprefix=X l=0.13u w=0.25u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -80 0 1 {name=SDUMPU2 model=sg13_lv_pmos spiceprefix=X l=0.5u w=0.15u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 -80 0 0 {name=DUMU2 model=sg13_lv_pmos spiceprefix=X l=0.13u w=0.15u ng=1 m=1}
C {lab_pin.sym} 1680 -360 0 0 {name=l47 lab=pbias}
C {lab_pin.sym} 1720 -360 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 1680 -220 0 0 {name=l49 lab=vcasp}
C {lab_pin.sym} 1720 -220 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1780 -80 0 0 {name=l51 lab=up2_onb}
C {lab_pin.sym} 1820 -80 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 1960 -80 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 2160 -80 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 1760 0 0 0 {name=l55 lab=vout}
C {lab_pin.sym} 2040 0 0 1 {name=l56 lab=vcm}
C {lab_pin.sym} 2240 0 0 1 {name=l57 lab=vout}
C {lab_wire.sym} 1720 -290 0 1 {name=l58 lab=up2_m}
C {lab_wire.sym} 1890 -140 0 1 {name=l59 lab=up2_c}
C {lab_wire.sym} 2060 -80 0 1 {name=l60 lab=up2_offb}
T {One small cascode finger
keeps the switched node light} 1560 -290 0 0 0.2 0.2 {}
T {Long, so the dump level
sits inside the vout range} 1990 -200 0 0 0.2 0.2 {}
N 1720 480 1720 390 {lab=vss}
N 1720 330 1720 250 {lab=down2_m}
N 1720 190 1720 140 {lab=down2_c}
N 1720 140 1820 140 {lab=down2_c}
N 1820 140 1960 140 {lab=down2_c}
N 1820 140 1820 110 {lab=down2_c}
N 1960 140 1960 110 {lab=down2_c}
N 2000 80 2120 80 {lab=down2_off}
N 2160 110 2160 130 {lab=vout}
N 2160 130 2240 130 {lab=vout}
N 2240 130 2240 30 {lab=vout}
N 2240 30 2240 0 {lab=vout}
N 2160 50 2160 30 {lab=vout}
N 2160 30 2240 30 {lab=vout}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 360 0 0 {name=MD2 model=sg13_lv_nmos spiceprefix=X l=2u w=2u ng=2 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 220 0 0 {name=CD2 model=sg13_lv_nmos spiceprefix=X l=0.5u w=0.5u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 80 0 0 {name=SOUTD2 model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.25u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 80 0 1 {name=SDUMPD2 model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.15u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 80 0 0 {name=DUMD2 model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.15u ng=1 m=1}
C {lab_pin.sym} 1680 360 0 0 {name=l61 lab=iref}
C {lab_pin.sym} 1720 360 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1680 220 0 0 {name=l63 lab=vcasn}
C {lab_pin.sym} 1720 220 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 1780 80 0 0 {name=l65 lab=down2_on}
C {lab_pin.sym} 1820 80 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1960 80 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 2160 80 0 1 {name=l68 lab=vss}
C {lab_wire.sym} 1720 290 0 1 {name=l69 lab=down2_m}
C {lab_wire.sym} 1890 140 0 1 {name=l70 lab=down2_c}
C {lab_wire.sym} 2060 80 0 1 {name=l71 lab=down2_off}
T {DUMD2 and DUMU2 are matched
for equal fine turn-off charge} 2100 170 0 0 0.2 0.2 {}
N 2440 -480 2680 -480 {lab=vdd}
N 2440 480 2680 480 {lab=vss}
C {lab_pin.sym} 2440 -480 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} 2440 480 0 0 {name=l73 lab=vss}
N 2520 -480 2520 -390 {lab=vdd}
N 2520 -330 2520 -250 {lab=bias_m}
N 2520 -190 2520 0 {lab=vbn}
N 2520 0 2520 300 {lab=vbn}
N 2520 300 2520 330 {lab=vbn}
N 2480 360 2460 360 {lab=vbn}
N 2460 360 2460 300 {lab=vbn}
N 2460 300 2520 300 {lab=vbn}
N 2520 390 2520 480 {lab=vss}
N 2520 0 2640 0 {lab=vbn}
N 2640 0 2640 170 {lab=vbn}
N 2640 230 2640 480 {lab=vss}
N 2640 0 2720 0 {lab=vbn}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -360 0 0 {name=MBIAS model=sg13_lv_pmos spiceprefix=X l=2u w=30u ng=10 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -220 0 0 {name=CBIAS model=sg13_lv_pmos spiceprefix=X l=0.5u w=5u ng=2 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 360 0 0 {name=NBIAS model=sg13_lv_nmos spiceprefix=X l=1u w=1u ng=1 m=1}
C {sg13g2_pr/cap_cmim.sym} 2640 200 0 0 {name=CVBN model=cap_cmim spiceprefix=X w=31.6u l=31.6u m=1}
C {lab_pin.sym} 2480 -360 0 0 {name=l74 lab=pbias}
C {lab_pin.sym} 2520 -360 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 2480 -220 0 0 {name=l76 lab=vcasp}
C {lab_pin.sym} 2520 -220 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 2520 360 0 1 {name=l78 lab=vss}
C {lab_wire.sym} 2520 -290 0 1 {name=l79 lab=bias_m}
T {1 uA into the unit
that the comparator
tails copy} 2330 400 0 0 0.2 0.2 {}
T {1.5 pF holds vbn
while the tails switch} 2660 220 0 0 0.2 0.2 {}
T {Idle, SD1 and SD2 sink 1 uA from vth. e1u and e2u add their sink,
e1d and e2d steer theirs to vdd, so the threshold moves both ways.} 2960 -580 0 0 0.25 0.25 {}
T {NMOS switches on both sides. A mix of PMOS and NMOS swung the
cascode node far enough to put 2.5 fC onto vth at each switch
and stop down transfers early.} 2960 -300 0 0 0.25 0.25 {}
N 2980 480 4700 480 {lab=vss}
C {lab_pin.sym} 2980 480 0 0 {name=l80 lab=vss}
N 3120 -40 3620 -40 {lab=vth}
N 3620 -40 4120 -40 {lab=vth}
N 4120 -40 4620 -40 {lab=vth}
N 4620 -40 4840 -40 {lab=vth}
N 3020 480 3020 390 {lab=vss}
N 3020 330 3020 250 {lab=su1_m}
N 3020 190 3020 140 {lab=su1_c}
N 3020 140 3120 140 {lab=su1_c}
N 3120 140 3260 140 {lab=su1_c}
N 3120 140 3120 110 {lab=su1_c}
N 3260 140 3260 110 {lab=su1_c}
N 3120 50 3120 -40 {lab=vth}
N 3260 50 3260 20 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 360 0 0 {name=MSU1 model=sg13_lv_nmos spiceprefix=X l=2u w=9u ng=9 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 220 0 0 {name=CSU1 model=sg13_lv_nmos spiceprefix=X l=0.5u w=2.25u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 80 0 0 {name=TSU1 model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.3u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 80 0 1 {name=DSU1 model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.3u ng=1 m=1}
C {lab_pin.sym} 2980 360 0 0 {name=l81 lab=iref}
C {lab_pin.sym} 3020 360 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 2980 220 0 0 {name=l83 lab=vcasn}
C {lab_pin.sym} 3020 220 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 3080 80 0 0 {name=l85 lab=e1u}
C {lab_pin.sym} 3120 80 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 3260 80 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 3300 80 0 1 {name=l88 lab=e1ub}
C {lab_pin.sym} 3260 20 0 1 {name=l89 lab=vdd}
C {lab_wire.sym} 3020 290 0 1 {name=l90 lab=su1_m}
C {lab_wire.sym} 3190 140 0 1 {name=l91 lab=su1_c}
N 3520 480 3520 390 {lab=vss}
N 3520 330 3520 250 {lab=sd1_m}
N 3520 190 3520 140 {lab=sd1_c}
N 3520 140 3620 140 {lab=sd1_c}
N 3620 140 3760 140 {lab=sd1_c}
N 3620 140 3620 110 {lab=sd1_c}
N 3760 140 3760 110 {lab=sd1_c}
N 3620 50 3620 -40 {lab=vth}
N 3760 50 3760 20 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 360 0 0 {name=MSD1 model=sg13_lv_nmos spiceprefix=X l=2u w=9u ng=9 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 220 0 0 {name=CSD1 model=sg13_lv_nmos spiceprefix=X l=0.5u w=2.25u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 80 0 0 {name=TSD1 model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.3u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 80 0 1 {name=DSD1 model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.3u ng=1 m=1}
C {lab_pin.sym} 3480 360 0 0 {name=l92 lab=iref}
C {lab_pin.sym} 3520 360 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 3480 220 0 0 {name=l94 lab=vcasn}
C {lab_pin.sym} 3520 220 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 3580 80 0 0 {name=l96 lab=e1db}
C {lab_pin.sym} 3620 80 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 3760 80 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 3800 80 0 1 {name=l99 lab=e1d}
C {lab_pin.sym} 3760 20 0 1 {name=l100 lab=vdd}
C {lab_wire.sym} 3520 290 0 1 {name=l101 lab=sd1_m}
C {lab_wire.sym} 3690 140 0 1 {name=l102 lab=sd1_c}
N 4020 480 4020 390 {lab=vss}
N 4020 330 4020 250 {lab=su2_m}
N 4020 190 4020 140 {lab=su2_c}
N 4020 140 4120 140 {lab=su2_c}
N 4120 140 4260 140 {lab=su2_c}
N 4120 140 4120 110 {lab=su2_c}
N 4260 140 4260 110 {lab=su2_c}
N 4120 50 4120 -40 {lab=vth}
N 4260 50 4260 20 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 360 0 0 {name=MSU2 model=sg13_lv_nmos spiceprefix=X l=2u w=1u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 220 0 0 {name=CSU2 model=sg13_lv_nmos spiceprefix=X l=0.5u w=0.5u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 80 0 0 {name=TSU2 model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.3u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4280 80 0 1 {name=DSU2 model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.3u ng=1 m=1}
C {lab_pin.sym} 3980 360 0 0 {name=l103 lab=iref}
C {lab_pin.sym} 4020 360 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 3980 220 0 0 {name=l105 lab=vcasn}
C {lab_pin.sym} 4020 220 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 4080 80 0 0 {name=l107 lab=e2u}
C {lab_pin.sym} 4120 80 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 4260 80 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 4300 80 0 1 {name=l110 lab=e2ub}
C {lab_pin.sym} 4260 20 0 1 {name=l111 lab=vdd}
C {lab_wire.sym} 4020 290 0 1 {name=l112 lab=su2_m}
C {lab_wire.sym} 4190 140 0 1 {name=l113 lab=su2_c}
N 4520 480 4520 390 {lab=vss}
N 4520 330 4520 250 {lab=sd2_m}
N 4520 190 4520 140 {lab=sd2_c}
N 4520 140 4620 140 {lab=sd2_c}
N 4620 140 4760 140 {lab=sd2_c}
N 4620 140 4620 110 {lab=sd2_c}
N 4760 140 4760 110 {lab=sd2_c}
N 4620 50 4620 -40 {lab=vth}
N 4760 50 4760 20 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 360 0 0 {name=MSD2 model=sg13_lv_nmos spiceprefix=X l=2u w=1u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 220 0 0 {name=CSD2 model=sg13_lv_nmos spiceprefix=X l=0.5u w=0.5u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 80 0 0 {name=TSD2 model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.3u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4780 80 0 1 {name=DSD2 model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.3u ng=1 m=1}
C {lab_pin.sym} 4480 360 0 0 {name=l114 lab=iref}
C {lab_pin.sym} 4520 360 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 4480 220 0 0 {name=l116 lab=vcasn}
C {lab_pin.sym} 4520 220 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 4580 80 0 0 {name=l118 lab=e2db}
C {lab_pin.sym} 4620 80 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 4760 80 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 4800 80 0 1 {name=l121 lab=e2d}
C {lab_pin.sym} 4760 20 0 1 {name=l122 lab=vdd}
C {lab_wire.sym} 4520 290 0 1 {name=l123 lab=sd2_m}
C {lab_wire.sym} 4690 140 0 1 {name=l124 lab=sd2_c}
N 5220 -70 5220 -30 {lab=e1ub}
N 5220 -30 5220 10 {lab=e1ub}
N 5220 -30 5280 -30 {lab=e1ub}
N 5180 -100 5160 -100 {lab=e1u}
N 5160 -100 5160 -30 {lab=e1u}
N 5160 -30 5160 40 {lab=e1u}
N 5160 40 5180 40 {lab=e1u}
N 5120 -30 5160 -30 {lab=e1u}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 -100 0 0 {name=IE1UP model=sg13_lv_pmos spiceprefix=X l=0.13u w=0.6u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 40 0 0 {name=IE1UN model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.3u ng=1 m=1}
C {lab_pin.sym} 5220 -130 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 5220 -100 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 5220 40 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 5220 70 0 1 {name=l128 lab=vss}
C {lab_pin.sym} 5280 -30 0 1 {name=l129 lab=e1ub}
N 5480 -70 5480 -30 {lab=e1db}
N 5480 -30 5480 10 {lab=e1db}
N 5480 -30 5540 -30 {lab=e1db}
N 5440 -100 5420 -100 {lab=e1d}
N 5420 -100 5420 -30 {lab=e1d}
N 5420 -30 5420 40 {lab=e1d}
N 5420 40 5440 40 {lab=e1d}
N 5380 -30 5420 -30 {lab=e1d}
C {sg13g2_pr/sg13_lv_pmos.sym} 5460 -100 0 0 {name=IE1DP model=sg13_lv_pmos spiceprefix=X l=0.13u w=0.6u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 5460 40 0 0 {name=IE1DN model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.3u ng=1 m=1}
C {lab_pin.sym} 5480 -130 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 5480 -100 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 5480 40 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 5480 70 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 5540 -30 0 1 {name=l134 lab=e1db}
N 5740 -70 5740 -30 {lab=e2ub}
N 5740 -30 5740 10 {lab=e2ub}
N 5740 -30 5800 -30 {lab=e2ub}
N 5700 -100 5680 -100 {lab=e2u}
N 5680 -100 5680 -30 {lab=e2u}
N 5680 -30 5680 40 {lab=e2u}
N 5680 40 5700 40 {lab=e2u}
N 5640 -30 5680 -30 {lab=e2u}
C {sg13g2_pr/sg13_lv_pmos.sym} 5720 -100 0 0 {name=IE2UP model=sg13_lv_pmos spiceprefix=X l=0.13u w=0.6u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 5720 40 0 0 {name=IE2UN model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.3u ng=1 m=1}
C {lab_pin.sym} 5740 -130 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 5740 -100 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 5740 40 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 5740 70 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 5800 -30 0 1 {name=l139 lab=e2ub}
N 6000 -70 6000 -30 {lab=e2db}
N 6000 -30 6000 10 {lab=e2db}
N 6000 -30 6060 -30 {lab=e2db}
N 5960 -100 5940 -100 {lab=e2d}
N 5940 -100 5940 -30 {lab=e2d}
N 5940 -30 5940 40 {lab=e2d}
N 5940 40 5960 40 {lab=e2d}
N 5900 -30 5940 -30 {lab=e2d}
C {sg13g2_pr/sg13_lv_pmos.sym} 5980 -100 0 0 {name=IE2DP model=sg13_lv_pmos spiceprefix=X l=0.13u w=0.6u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 5980 40 0 0 {name=IE2DN model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.3u ng=1 m=1}
C {lab_pin.sym} 6000 -130 0 1 {name=l140 lab=vdd}
C {lab_pin.sym} 6000 -100 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 6000 40 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 6000 70 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 6060 -30 0 1 {name=l144 lab=e2db}
T {Port wires 3 fF, and 1 fF on the
bias lines that run past every source} 4960 560 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 5000 680 0 0 {name=WIREF model=cparasitic spiceprefix=X C=3f}
C {sg13g2_pr/cap_cpara.sym} 5120 680 0 0 {name=WVCM model=cparasitic spiceprefix=X C=3f}
C {sg13g2_pr/cap_cpara.sym} 5240 680 0 0 {name=WE1U model=cparasitic spiceprefix=X C=3f}
C {sg13g2_pr/cap_cpara.sym} 5360 680 0 0 {name=WE2U model=cparasitic spiceprefix=X C=3f}
C {sg13g2_pr/cap_cpara.sym} 5480 680 0 0 {name=WE1D model=cparasitic spiceprefix=X C=3f}
C {sg13g2_pr/cap_cpara.sym} 5600 680 0 0 {name=WE2D model=cparasitic spiceprefix=X C=3f}
C {sg13g2_pr/cap_cpara.sym} 5720 680 0 0 {name=WS model=cparasitic spiceprefix=X C=3f}
C {sg13g2_pr/cap_cpara.sym} 5840 680 0 0 {name=WVOUT model=cparasitic spiceprefix=X C=3f}
C {sg13g2_pr/cap_cpara.sym} 5960 680 0 0 {name=WVBN model=cparasitic spiceprefix=X C=3f}
C {sg13g2_pr/cap_cpara.sym} 6080 680 0 0 {name=WVTH model=cparasitic spiceprefix=X C=3f}
C {sg13g2_pr/cap_cpara.sym} 5000 880 0 0 {name=WVCASN model=cparasitic spiceprefix=X C=1f}
C {sg13g2_pr/cap_cpara.sym} 5120 880 0 0 {name=WVCASP model=cparasitic spiceprefix=X C=1f}
C {sg13g2_pr/cap_cpara.sym} 5240 880 0 0 {name=WPBIAS model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 5000 650 0 1 {name=l145 lab=iref}
C {lab_pin.sym} 5120 650 0 1 {name=l146 lab=vcm}
C {lab_pin.sym} 5240 650 0 1 {name=l147 lab=e1u}
C {lab_pin.sym} 5360 650 0 1 {name=l148 lab=e2u}
C {lab_pin.sym} 5480 650 0 1 {name=l149 lab=e1d}
C {lab_pin.sym} 5600 650 0 1 {name=l150 lab=e2d}
C {lab_pin.sym} 5720 650 0 1 {name=l151 lab=s}
C {lab_pin.sym} 5840 650 0 1 {name=l152 lab=vout}
C {lab_pin.sym} 5960 650 0 1 {name=l153 lab=vbn}
C {lab_pin.sym} 6080 650 0 1 {name=l154 lab=vth}
C {lab_pin.sym} 5000 850 0 1 {name=l155 lab=vcasn}
C {lab_pin.sym} 5120 850 0 1 {name=l156 lab=vcasp}
C {lab_pin.sym} 5240 850 0 1 {name=l157 lab=pbias}
C {lab_pin.sym} 5000 710 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 5120 710 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 5240 710 0 1 {name=l160 lab=vss}
C {lab_pin.sym} 5360 710 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 5480 710 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 5600 710 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 5720 710 0 1 {name=l164 lab=vss}
C {lab_pin.sym} 5840 710 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 5960 710 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 6080 710 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 5000 910 0 1 {name=l168 lab=vss}
C {lab_pin.sym} 5120 910 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 5240 910 0 1 {name=l170 lab=vss}
T {Cross-coupled NORs: each switch gate
waits for the other one to fall} 1620 700 0 0 0.25 0.25 {}
T {The NAND3 opens the vout switch one gate after e or s falls,
and each switch gate waits for the other one to rise} 2960 700 0 0 0.25 0.25 {}
N 1020 940 1020 1000 {lab=down1_nand}
N 1180 940 1180 1000 {lab=down1_nand}
N 1020 1000 1180 1000 {lab=down1_nand}
N 1020 1000 1020 1030 {lab=down1_nand}
N 1020 1090 1020 1120 {lab=down1_s1}
N 980 910 960 910 {lab=e1d}
N 960 910 960 1000 {lab=e1d}
N 960 1000 960 1060 {lab=e1d}
N 960 1060 980 1060 {lab=e1d}
N 940 1000 960 1000 {lab=e1d}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 910 0 0 {name=DOWN1NANDC model=sg13_lv_pmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 910 0 0 {name=DOWN1NANDD model=sg13_lv_pmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1060 0 0 {name=DOWN1NANDA model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1150 0 0 {name=DOWN1NANDB model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 940 1000 0 0 {name=l171 lab=e1d}
C {lab_pin.sym} 1020 880 0 1 {name=l172 lab=vdd}
C {lab_pin.sym} 1180 880 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 1020 1180 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 1020 910 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 1180 910 0 1 {name=l176 lab=vdd}
C {lab_pin.sym} 1020 1060 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 1020 1150 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 1140 910 0 0 {name=l179 lab=s}
C {lab_wire.sym} 1020 1105 0 1 {name=l180 lab=down1_s1}
N 1180 1000 1300 1000 {lab=down1_nand}
C {lab_wire.sym} 1240 1000 0 1 {name=l181 lab=down1_nand}
N 1380 940 1380 1000 {lab=down1_and}
N 1380 1000 1380 1030 {lab=down1_and}
N 1340 910 1320 910 {lab=down1_nand}
N 1320 910 1320 1000 {lab=down1_nand}
N 1320 1000 1320 1060 {lab=down1_nand}
N 1320 1060 1340 1060 {lab=down1_nand}
N 1300 1000 1320 1000 {lab=down1_nand}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 910 0 0 {name=DOWN1INVB model=sg13_lv_pmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1060 0 0 {name=DOWN1INVA model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 1380 880 0 1 {name=l182 lab=vdd}
C {lab_pin.sym} 1380 1090 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1380 910 0 1 {name=l184 lab=vdd}
C {lab_pin.sym} 1380 1060 0 1 {name=l185 lab=vss}
N 1380 1000 1560 1000 {lab=down1_and}
C {lab_wire.sym} 1470 1000 0 1 {name=l186 lab=down1_and}
N 1640 850 1640 880 {lab=down1_s3}
N 1640 940 1640 1000 {lab=down1_off}
N 1640 1000 1640 1030 {lab=down1_off}
N 1640 1000 1800 1000 {lab=down1_off}
N 1800 1000 1800 1030 {lab=down1_off}
N 1600 910 1580 910 {lab=down1_and}
N 1580 910 1580 1000 {lab=down1_and}
N 1580 1000 1580 1060 {lab=down1_and}
N 1580 1060 1600 1060 {lab=down1_and}
N 1560 1000 1580 1000 {lab=down1_and}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 820 0 0 {name=DOWN1OFFB model=sg13_lv_pmos spiceprefix=X l=0.13u w=2u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 910 0 0 {name=DOWN1OFFA model=sg13_lv_pmos spiceprefix=X l=0.13u w=2u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 1060 0 0 {name=DOWN1OFFC model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 1060 0 0 {name=DOWN1OFFD model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 1640 790 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 1640 1090 0 1 {name=l188 lab=vss}
C {lab_pin.sym} 1800 1090 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 1640 820 0 1 {name=l190 lab=vdd}
C {lab_pin.sym} 1640 910 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 1640 1060 0 1 {name=l192 lab=vss}
C {lab_pin.sym} 1800 1060 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 1600 820 0 0 {name=l194 lab=down1_on}
C {lab_pin.sym} 1760 1060 0 0 {name=l195 lab=down1_on}
C {lab_pin.sym} 1800 1000 0 1 {name=l196 lab=down1_off}
C {lab_wire.sym} 1640 865 0 1 {name=l197 lab=down1_s3}
N 2100 850 2100 880 {lab=down1_s2}
N 2100 940 2100 1000 {lab=down1_on}
N 2100 1000 2100 1030 {lab=down1_on}
N 2100 1000 2260 1000 {lab=down1_on}
N 2260 1000 2260 1030 {lab=down1_on}
N 2060 910 2040 910 {lab=down1_nand}
N 2040 910 2040 1000 {lab=down1_nand}
N 2040 1000 2040 1060 {lab=down1_nand}
N 2040 1060 2060 1060 {lab=down1_nand}
N 2020 1000 2040 1000 {lab=down1_nand}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 820 0 0 {name=DOWN1ONB model=sg13_lv_pmos spiceprefix=X l=0.13u w=2u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 910 0 0 {name=DOWN1ONA model=sg13_lv_pmos spiceprefix=X l=0.13u w=2u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1060 0 0 {name=DOWN1ONC model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1060 0 0 {name=DOWN1OND model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 2020 1000 0 0 {name=l198 lab=down1_nand}
C {lab_pin.sym} 2100 790 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 2100 1090 0 1 {name=l200 lab=vss}
C {lab_pin.sym} 2260 1090 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 2100 820 0 1 {name=l202 lab=vdd}
C {lab_pin.sym} 2100 910 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 2100 1060 0 1 {name=l204 lab=vss}
C {lab_pin.sym} 2260 1060 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 2060 820 0 0 {name=l206 lab=down1_off}
C {lab_pin.sym} 2220 1060 0 0 {name=l207 lab=down1_off}
C {lab_pin.sym} 2260 1000 0 1 {name=l208 lab=down1_on}
C {lab_wire.sym} 2100 865 0 1 {name=l209 lab=down1_s2}
N 1020 1540 1020 1600 {lab=down2_nand}
N 1180 1540 1180 1600 {lab=down2_nand}
N 1020 1600 1180 1600 {lab=down2_nand}
N 1020 1600 1020 1630 {lab=down2_nand}
N 1020 1690 1020 1720 {lab=down2_s1}
N 980 1510 960 1510 {lab=e2d}
N 960 1510 960 1600 {lab=e2d}
N 960 1600 960 1660 {lab=e2d}
N 960 1660 980 1660 {lab=e2d}
N 940 1600 960 1600 {lab=e2d}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1510 0 0 {name=DOWN2NANDC model=sg13_lv_pmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1510 0 0 {name=DOWN2NANDD model=sg13_lv_pmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1660 0 0 {name=DOWN2NANDA model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1750 0 0 {name=DOWN2NANDB model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 940 1600 0 0 {name=l210 lab=e2d}
C {lab_pin.sym} 1020 1480 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 1180 1480 0 1 {name=l212 lab=vdd}
C {lab_pin.sym} 1020 1780 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 1020 1510 0 1 {name=l214 lab=vdd}
C {lab_pin.sym} 1180 1510 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 1020 1660 0 1 {name=l216 lab=vss}
C {lab_pin.sym} 1020 1750 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 1140 1510 0 0 {name=l218 lab=s}
C {lab_pin.sym} 980 1750 0 0 {name=l219 lab=s}
C {lab_wire.sym} 1020 1705 0 1 {name=l220 lab=down2_s1}
N 1180 1600 1300 1600 {lab=down2_nand}
C {lab_wire.sym} 1240 1600 0 1 {name=l221 lab=down2_nand}
N 1380 1540 1380 1600 {lab=down2_and}
N 1380 1600 1380 1630 {lab=down2_and}
N 1340 1510 1320 1510 {lab=down2_nand}
N 1320 1510 1320 1600 {lab=down2_nand}
N 1320 1600 1320 1660 {lab=down2_nand}
N 1320 1660 1340 1660 {lab=down2_nand}
N 1300 1600 1320 1600 {lab=down2_nand}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1510 0 0 {name=DOWN2INVB model=sg13_lv_pmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1660 0 0 {name=DOWN2INVA model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 1380 1480 0 1 {name=l222 lab=vdd}
C {lab_pin.sym} 1380 1690 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 1380 1510 0 1 {name=l224 lab=vdd}
C {lab_pin.sym} 1380 1660 0 1 {name=l225 lab=vss}
N 1380 1600 1560 1600 {lab=down2_and}
C {lab_wire.sym} 1470 1600 0 1 {name=l226 lab=down2_and}
N 1640 1450 1640 1480 {lab=down2_s3}
N 1640 1540 1640 1600 {lab=down2_off}
N 1640 1600 1640 1630 {lab=down2_off}
N 1640 1600 1800 1600 {lab=down2_off}
N 1800 1600 1800 1630 {lab=down2_off}
N 1600 1510 1580 1510 {lab=down2_and}
N 1580 1510 1580 1600 {lab=down2_and}
N 1580 1600 1580 1660 {lab=down2_and}
N 1580 1660 1600 1660 {lab=down2_and}
N 1560 1600 1580 1600 {lab=down2_and}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 1420 0 0 {name=DOWN2OFFB model=sg13_lv_pmos spiceprefix=X l=0.13u w=2u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 1510 0 0 {name=DOWN2OFFA model=sg13_lv_pmos spiceprefix=X l=0.13u w=2u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 1660 0 0 {name=DOWN2OFFC model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 1660 0 0 {name=DOWN2OFFD model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 1640 1390 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 1640 1690 0 1 {name=l228 lab=vss}
C {lab_pin.sym} 1800 1690 0 1 {name=l229 lab=vss}
C {lab_pin.sym} 1640 1420 0 1 {name=l230 lab=vdd}
C {lab_pin.sym} 1640 1510 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 1640 1660 0 1 {name=l232 lab=vss}
C {lab_pin.sym} 1800 1660 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 1600 1420 0 0 {name=l234 lab=down2_on}
C {lab_pin.sym} 1760 1660 0 0 {name=l235 lab=down2_on}
C {lab_pin.sym} 1800 1600 0 1 {name=l236 lab=down2_off}
C {lab_wire.sym} 1640 1465 0 1 {name=l237 lab=down2_s3}
N 2100 1450 2100 1480 {lab=down2_s2}
N 2100 1540 2100 1600 {lab=down2_on}
N 2100 1600 2100 1630 {lab=down2_on}
N 2100 1600 2260 1600 {lab=down2_on}
N 2260 1600 2260 1630 {lab=down2_on}
N 2060 1510 2040 1510 {lab=down2_nand}
N 2040 1510 2040 1600 {lab=down2_nand}
N 2040 1600 2040 1660 {lab=down2_nand}
N 2040 1660 2060 1660 {lab=down2_nand}
N 2020 1600 2040 1600 {lab=down2_nand}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1420 0 0 {name=DOWN2ONB model=sg13_lv_pmos spiceprefix=X l=0.13u w=2u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1510 0 0 {name=DOWN2ONA model=sg13_lv_pmos spiceprefix=X l=0.13u w=2u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1660 0 0 {name=DOWN2ONC model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1660 0 0 {name=DOWN2OND model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 2020 1600 0 0 {name=l238 lab=down2_nand}
C {lab_pin.sym} 2100 1390 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 2100 1690 0 1 {name=l240 lab=vss}
C {lab_pin.sym} 2260 1690 0 1 {name=l241 lab=vss}
C {lab_pin.sym} 2100 1420 0 1 {name=l242 lab=vdd}
C {lab_pin.sym} 2100 1510 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 2100 1660 0 1 {name=l244 lab=vss}
C {lab_pin.sym} 2260 1660 0 1 {name=l245 lab=vss}
C {lab_pin.sym} 2060 1420 0 0 {name=l246 lab=down2_off}
C {lab_pin.sym} 2220 1660 0 0 {name=l247 lab=down2_off}
C {lab_pin.sym} 2260 1600 0 1 {name=l248 lab=down2_on}
C {lab_wire.sym} 2100 1465 0 1 {name=l249 lab=down2_s2}
N 2620 940 2620 1000 {lab=up1_nand}
N 2780 940 2780 1000 {lab=up1_nand}
N 2620 1000 2780 1000 {lab=up1_nand}
N 2620 1000 2620 1030 {lab=up1_nand}
N 2620 1090 2620 1120 {lab=up1_s3}
N 2580 910 2560 910 {lab=e1u}
N 2560 910 2560 1000 {lab=e1u}
N 2560 1000 2560 1060 {lab=e1u}
N 2560 1060 2580 1060 {lab=e1u}
N 2540 1000 2560 1000 {lab=e1u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 910 0 0 {name=UP1NANDC model=sg13_lv_pmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 910 0 0 {name=UP1NANDD model=sg13_lv_pmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1060 0 0 {name=UP1NANDA model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1150 0 0 {name=UP1NANDB model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 2540 1000 0 0 {name=l250 lab=e1u}
C {lab_pin.sym} 2620 880 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 2780 880 0 1 {name=l252 lab=vdd}
C {lab_pin.sym} 2620 1180 0 1 {name=l253 lab=vss}
C {lab_pin.sym} 2620 910 0 1 {name=l254 lab=vdd}
C {lab_pin.sym} 2780 910 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 2620 1060 0 1 {name=l256 lab=vss}
C {lab_pin.sym} 2620 1150 0 1 {name=l257 lab=vss}
C {lab_pin.sym} 2740 910 0 0 {name=l258 lab=s}
C {lab_pin.sym} 2580 1150 0 0 {name=l259 lab=s}
C {lab_wire.sym} 2620 1105 0 1 {name=l260 lab=up1_s3}
N 2780 1000 2900 1000 {lab=up1_nand}
C {lab_wire.sym} 2840 1000 0 1 {name=l261 lab=up1_nand}
N 2980 940 2980 1000 {lab=up1_offb}
N 3140 940 3140 1000 {lab=up1_offb}
N 2980 1000 3140 1000 {lab=up1_offb}
N 2980 1000 2980 1030 {lab=up1_offb}
N 2980 1090 2980 1120 {lab=up1_s4}
N 2940 910 2920 910 {lab=up1_nand}
N 2920 910 2920 1000 {lab=up1_nand}
N 2920 1000 2920 1060 {lab=up1_nand}
N 2920 1060 2940 1060 {lab=up1_nand}
N 2900 1000 2920 1000 {lab=up1_nand}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 910 0 0 {name=UP1OFFC model=sg13_lv_pmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 910 0 0 {name=UP1OFFD model=sg13_lv_pmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 1060 0 0 {name=UP1OFFA model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 1150 0 0 {name=UP1OFFB model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 2980 880 0 1 {name=l262 lab=vdd}
C {lab_pin.sym} 3140 880 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 2980 1180 0 1 {name=l264 lab=vss}
C {lab_pin.sym} 2980 910 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} 3140 910 0 1 {name=l266 lab=vdd}
C {lab_pin.sym} 2980 1060 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 2980 1150 0 1 {name=l268 lab=vss}
C {lab_pin.sym} 3100 910 0 0 {name=l269 lab=up1_onb}
C {lab_pin.sym} 2940 1150 0 0 {name=l270 lab=up1_onb}
C {lab_pin.sym} 3140 1000 0 1 {name=l271 lab=up1_offb}
C {lab_wire.sym} 2980 1105 0 1 {name=l272 lab=up1_s4}
N 3380 940 3380 1000 {lab=up1_onb}
N 3540 940 3540 1000 {lab=up1_onb}
N 3700 940 3700 1000 {lab=up1_onb}
N 3380 1000 3540 1000 {lab=up1_onb}
N 3540 1000 3700 1000 {lab=up1_onb}
N 3380 1000 3380 1030 {lab=up1_onb}
N 3380 1090 3380 1120 {lab=up1_s1}
N 3380 1180 3380 1210 {lab=up1_s2}
N 3340 910 3320 910 {lab=e1u}
N 3320 910 3320 1000 {lab=e1u}
N 3320 1000 3320 1060 {lab=e1u}
N 3320 1060 3340 1060 {lab=e1u}
N 3300 1000 3320 1000 {lab=e1u}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 910 0 0 {name=UP1OND model=sg13_lv_pmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3520 910 0 0 {name=UP1ONE model=sg13_lv_pmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 910 0 0 {name=UP1ONF model=sg13_lv_pmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 1060 0 0 {name=UP1ONA model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 1150 0 0 {name=UP1ONB model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 1240 0 0 {name=UP1ONC model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 3300 1000 0 0 {name=l273 lab=e1u}
C {lab_pin.sym} 3380 880 0 1 {name=l274 lab=vdd}
C {lab_pin.sym} 3540 880 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 3700 880 0 1 {name=l276 lab=vdd}
C {lab_pin.sym} 3380 1270 0 1 {name=l277 lab=vss}
C {lab_pin.sym} 3380 910 0 1 {name=l278 lab=vdd}
C {lab_pin.sym} 3540 910 0 1 {name=l279 lab=vdd}
C {lab_pin.sym} 3700 910 0 1 {name=l280 lab=vdd}
C {lab_pin.sym} 3380 1060 0 1 {name=l281 lab=vss}
C {lab_pin.sym} 3380 1150 0 1 {name=l282 lab=vss}
C {lab_pin.sym} 3380 1240 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 3500 910 0 0 {name=l284 lab=s}
C {lab_pin.sym} 3340 1150 0 0 {name=l285 lab=s}
C {lab_pin.sym} 3660 910 0 0 {name=l286 lab=up1_offb}
C {lab_pin.sym} 3340 1240 0 0 {name=l287 lab=up1_offb}
C {lab_pin.sym} 3700 1000 0 1 {name=l288 lab=up1_onb}
C {lab_wire.sym} 3380 1105 0 1 {name=l289 lab=up1_s1}
C {lab_wire.sym} 3380 1195 0 1 {name=l290 lab=up1_s2}
N 2620 1540 2620 1600 {lab=up2_nand}
N 2780 1540 2780 1600 {lab=up2_nand}
N 2620 1600 2780 1600 {lab=up2_nand}
N 2620 1600 2620 1630 {lab=up2_nand}
N 2620 1690 2620 1720 {lab=up2_s3}
N 2580 1510 2560 1510 {lab=e2u}
N 2560 1510 2560 1600 {lab=e2u}
N 2560 1600 2560 1660 {lab=e2u}
N 2560 1660 2580 1660 {lab=e2u}
N 2540 1600 2560 1600 {lab=e2u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1510 0 0 {name=UP2NANDC model=sg13_lv_pmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 1510 0 0 {name=UP2NANDD model=sg13_lv_pmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1660 0 0 {name=UP2NANDA model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1750 0 0 {name=UP2NANDB model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 2540 1600 0 0 {name=l291 lab=e2u}
C {lab_pin.sym} 2620 1480 0 1 {name=l292 lab=vdd}
C {lab_pin.sym} 2780 1480 0 1 {name=l293 lab=vdd}
C {lab_pin.sym} 2620 1780 0 1 {name=l294 lab=vss}
C {lab_pin.sym} 2620 1510 0 1 {name=l295 lab=vdd}
C {lab_pin.sym} 2780 1510 0 1 {name=l296 lab=vdd}
C {lab_pin.sym} 2620 1660 0 1 {name=l297 lab=vss}
C {lab_pin.sym} 2620 1750 0 1 {name=l298 lab=vss}
C {lab_pin.sym} 2740 1510 0 0 {name=l299 lab=s}
C {lab_pin.sym} 2580 1750 0 0 {name=l300 lab=s}
C {lab_wire.sym} 2620 1705 0 1 {name=l301 lab=up2_s3}
N 2780 1600 2900 1600 {lab=up2_nand}
C {lab_wire.sym} 2840 1600 0 1 {name=l302 lab=up2_nand}
N 2980 1540 2980 1600 {lab=up2_offb}
N 3140 1540 3140 1600 {lab=up2_offb}
N 2980 1600 3140 1600 {lab=up2_offb}
N 2980 1600 2980 1630 {lab=up2_offb}
N 2980 1690 2980 1720 {lab=up2_s4}
N 2940 1510 2920 1510 {lab=up2_nand}
N 2920 1510 2920 1600 {lab=up2_nand}
N 2920 1600 2920 1660 {lab=up2_nand}
N 2920 1660 2940 1660 {lab=up2_nand}
N 2900 1600 2920 1600 {lab=up2_nand}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 1510 0 0 {name=UP2OFFC model=sg13_lv_pmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 1510 0 0 {name=UP2OFFD model=sg13_lv_pmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 1660 0 0 {name=UP2OFFA model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 1750 0 0 {name=UP2OFFB model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 2980 1480 0 1 {name=l303 lab=vdd}
C {lab_pin.sym} 3140 1480 0 1 {name=l304 lab=vdd}
C {lab_pin.sym} 2980 1780 0 1 {name=l305 lab=vss}
C {lab_pin.sym} 2980 1510 0 1 {name=l306 lab=vdd}
C {lab_pin.sym} 3140 1510 0 1 {name=l307 lab=vdd}
C {lab_pin.sym} 2980 1660 0 1 {name=l308 lab=vss}
C {lab_pin.sym} 2980 1750 0 1 {name=l309 lab=vss}
C {lab_pin.sym} 3100 1510 0 0 {name=l310 lab=up2_onb}
C {lab_pin.sym} 2940 1750 0 0 {name=l311 lab=up2_onb}
C {lab_pin.sym} 3140 1600 0 1 {name=l312 lab=up2_offb}
C {lab_wire.sym} 2980 1705 0 1 {name=l313 lab=up2_s4}
N 3380 1540 3380 1600 {lab=up2_onb}
N 3540 1540 3540 1600 {lab=up2_onb}
N 3700 1540 3700 1600 {lab=up2_onb}
N 3380 1600 3540 1600 {lab=up2_onb}
N 3540 1600 3700 1600 {lab=up2_onb}
N 3380 1600 3380 1630 {lab=up2_onb}
N 3380 1690 3380 1720 {lab=up2_s1}
N 3380 1780 3380 1810 {lab=up2_s2}
N 3340 1510 3320 1510 {lab=e2u}
N 3320 1510 3320 1600 {lab=e2u}
N 3320 1600 3320 1660 {lab=e2u}
N 3320 1660 3340 1660 {lab=e2u}
N 3300 1600 3320 1600 {lab=e2u}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 1510 0 0 {name=UP2OND model=sg13_lv_pmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3520 1510 0 0 {name=UP2ONE model=sg13_lv_pmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 1510 0 0 {name=UP2ONF model=sg13_lv_pmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 1660 0 0 {name=UP2ONA model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 1750 0 0 {name=UP2ONB model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 1840 0 0 {name=UP2ONC model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 3300 1600 0 0 {name=l314 lab=e2u}
C {lab_pin.sym} 3380 1480 0 1 {name=l315 lab=vdd}
C {lab_pin.sym} 3540 1480 0 1 {name=l316 lab=vdd}
C {lab_pin.sym} 3700 1480 0 1 {name=l317 lab=vdd}
C {lab_pin.sym} 3380 1870 0 1 {name=l318 lab=vss}
C {lab_pin.sym} 3380 1510 0 1 {name=l319 lab=vdd}
C {lab_pin.sym} 3540 1510 0 1 {name=l320 lab=vdd}
C {lab_pin.sym} 3700 1510 0 1 {name=l321 lab=vdd}
C {lab_pin.sym} 3380 1660 0 1 {name=l322 lab=vss}
C {lab_pin.sym} 3380 1750 0 1 {name=l323 lab=vss}
C {lab_pin.sym} 3380 1840 0 1 {name=l324 lab=vss}
C {lab_pin.sym} 3500 1510 0 0 {name=l325 lab=s}
C {lab_pin.sym} 3340 1750 0 0 {name=l326 lab=s}
C {lab_pin.sym} 3660 1510 0 0 {name=l327 lab=up2_offb}
C {lab_pin.sym} 3340 1840 0 0 {name=l328 lab=up2_offb}
C {lab_pin.sym} 3700 1600 0 1 {name=l329 lab=up2_onb}
C {lab_wire.sym} 3380 1705 0 1 {name=l330 lab=up2_s1}
C {lab_wire.sym} 3380 1795 0 1 {name=l331 lab=up2_s2}
