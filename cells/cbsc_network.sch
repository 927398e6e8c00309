v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INTEGRATOR} 80 -640 0 0 0.5 0.5 {}
T {PHI1 BUFFER} 80 300 0 0 0.5 0.5 {}
T {PHI2 BUFFER} 80 770 0 0 0.5 0.5 {}
T {WIRE ESTIMATES} 2060 380 0 0 0.5 0.5 {}
T {S1} 470 -250 0 0 0.4 0.4 {}
T {S2} 470 12 0 0 0.4 0.4 {}
T {S3} 910 -150 0 0 0.4 0.4 {}
T {S4} 1130 -150 0 0 0.4 0.4 {}
T {S7} 1710 -150 0 0 0.4 0.4 {}
T {S5} 1930 -150 0 0 0.4 0.4 {}
T {S8} 2370 -250 0 0 0.4 0.4 {}
T {S6} 2370 12 0 0 0.4 0.4 {}
T {Cs1} 790 -85 0 0 0.3 0.3 {}
T {Cs2} 2140 -85 0 0 0.3 0.3 {}
T {Cf} 1060 -510 0 0 0.3 0.3 {}
T {Long channels for the lower threshold.
S1 and S6 are 40 kOhm at slow.} 100 -330 0 0 0.2 0.2 {}
T {8 kOhm at slow, matched to S8} 400 48 0 0 0.2 0.2 {}
T {0.5 pF holds vcm against the S2 charge step,
which the 1 kOhm pin impedance would pass} 60 100 0 0 0.2 0.2 {}
T {Rail switches are kept small
for low injection} 1250 -150 0 0 0.2 0.2 {}
T {Dummy for S4 and S7: half their width,
for the half of each channel that lands on vx} 1400 -120 0 0 0.2 0.2 {}
T {Dummies of S8 sized from the charge that lands
on vout at +/-200 mV and the three corners.
Nearly all of it stays there, because S7 has
already isolated Cs2's other plate} 2220 -490 0 0 0.2 0.2 {}
T {S8 short and narrow for less charge on vout} 2560 -125 0 0 0.2 0.2 {}
T {Long channels set about 0.2 ns a stage} 630 740 0 0 0.2 0.2 {}
T {Series pull-ups doubled for the stack} 1180 740 0 0 0.2 0.2 {}
C {iopin.sym} 60 -480 0 0 {name=p1 lab=vdd}
C {iopin.sym} 60 -440 0 0 {name=p2 lab=vss}
C {ipin.sym} 80 590 0 0 {name=p3 lab=phi1}
C {ipin.sym} 80 1050 0 0 {name=p4 lab=phi2}
C {ipin.sym} 100 -200 0 0 {name=p5 lab=vin}
C {ipin.sym} 100 0 0 0 {name=p6 lab=vcm}
C {iopin.sym} 1440 -200 0 0 {name=p7 lab=vx}
C {opin.sym} 2700 -200 0 0 {name=p8 lab=vout}
N 100 -200 400 -200 {lab=vin}
N 400 -200 580 -200 {lab=vin}
N 400 -180 400 -200 {lab=vin}
N 580 -180 580 -200 {lab=vin}
N 400 -120 400 -100 {lab=bp1}
N 580 -120 580 -100 {lab=bp1}
N 400 -100 580 -100 {lab=bp1}
N 400 -80 400 -100 {lab=bp1}
N 580 -80 580 -100 {lab=bp1}
N 400 -20 400 0 {lab=vcm}
N 580 -20 580 0 {lab=vcm}
N 400 0 580 0 {lab=vcm}
N 100 0 400 0 {lab=vcm}
N 400 -150 330 -150 {lab=vss}
N 580 -150 640 -150 {lab=vdd}
N 400 -50 330 -50 {lab=vss}
N 580 -50 640 -50 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -150 0 1 {name=M29 model=sg13_lv_nmos spiceprefix=X l=0.5u w=0.5u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -150 2 1 {name=M30 model=sg13_lv_pmos spiceprefix=X l=0.5u w=1u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -50 2 0 {name=M31 model=sg13_lv_nmos spiceprefix=X l=0.5u w=2u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -50 0 0 {name=M32 model=sg13_lv_pmos spiceprefix=X l=0.5u w=4u ng=1 m=1}
C {lab_pin.sym} 440 -150 0 1 {name=l1 lab=p1d}
C {lab_pin.sym} 540 -150 0 0 {name=l2 lab=p1db}
C {lab_pin.sym} 440 -50 0 1 {name=l3 lab=p2d}
C {lab_pin.sym} 540 -50 0 0 {name=l4 lab=p2db}
C {lab_pin.sym} 330 -150 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 640 -150 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 330 -50 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 640 -50 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 150 30 0 0 {name=C20 model=cap_cmim spiceprefix=X w=18.2u l=18.2u m=1}
C {lab_pin.sym} 150 60 0 0 {name=l9 lab=vss}
N 580 -100 730 -100 {lab=bp1}
C {sg13g2_pr/cap_cmim.sym} 760 -100 1 1 {name=C1 model=cap_cmim spiceprefix=X w=8.11u l=8.11u m=1}
C {lab_wire.sym} 680 -100 0 0 {name=l10 lab=bp1}
N 790 -100 900 -100 {lab=tp1}
N 900 -100 1120 -100 {lab=tp1}
N 900 -170 900 -100 {lab=tp1}
N 900 -200 900 -230 {lab=vdd}
N 900 -230 900 -260 {lab=vdd}
N 1120 -170 1120 -100 {lab=tp1}
N 1120 -230 1120 -300 {lab=vx}
N 1120 -200 1180 -200 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -200 0 0 {name=M33 model=sg13_lv_pmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -200 0 0 {name=M34 model=sg13_lv_pmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 860 -200 0 0 {name=l11 lab=p1b}
C {lab_pin.sym} 900 -260 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 1080 -200 0 0 {name=l13 lab=p2b}
C {lab_pin.sym} 1180 -200 0 1 {name=l14 lab=vdd}
C {lab_wire.sym} 1060 -100 0 0 {name=l15 lab=tp1}
N 1120 -300 1140 -300 {lab=vx}
N 1140 -300 1280 -300 {lab=vx}
N 1280 -300 1400 -300 {lab=vx}
N 1400 -300 1420 -300 {lab=vx}
N 1420 -300 1530 -300 {lab=vx}
N 1530 -300 1560 -300 {lab=vx}
N 1560 -300 1590 -300 {lab=vx}
N 1590 -300 1700 -300 {lab=vx}
N 1400 -300 1400 -200 {lab=vx}
N 1400 -200 1440 -200 {lab=vx}
C {lab_wire.sym} 1360 -300 0 0 {name=l16 lab=vx}
N 1700 -230 1700 -300 {lab=vx}
N 1700 -170 1700 -100 {lab=tp2}
N 1700 -200 1760 -200 {lab=vdd}
N 1920 -200 1920 -230 {lab=vdd}
N 1920 -230 1920 -260 {lab=vdd}
N 1920 -170 1920 -100 {lab=tp2}
N 1700 -100 1920 -100 {lab=tp2}
N 1920 -100 2070 -100 {lab=tp2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -200 0 0 {name=M38 model=sg13_lv_pmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -200 0 0 {name=M35 model=sg13_lv_pmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 1660 -200 0 0 {name=l17 lab=p2b}
C {lab_pin.sym} 1760 -200 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 1880 -200 0 0 {name=l19 lab=p1b}
C {lab_pin.sym} 1920 -260 0 0 {name=l20 lab=vdd}
C {lab_wire.sym} 1800 -100 0 0 {name=l21 lab=tp2}
C {sg13g2_pr/cap_cmim.sym} 2100 -100 3 0 {name=C2 model=cap_cmim spiceprefix=X w=8.11u l=8.11u m=1}
N 2130 -100 2300 -100 {lab=bp2}
N 2300 -100 2480 -100 {lab=bp2}
N 2300 -120 2300 -100 {lab=bp2}
N 2480 -120 2480 -100 {lab=bp2}
N 2300 -80 2300 -100 {lab=bp2}
N 2480 -80 2480 -100 {lab=bp2}
N 2300 -180 2300 -200 {lab=vout}
N 2480 -180 2480 -200 {lab=vout}
N 2300 -200 2480 -200 {lab=vout}
N 2480 -200 2620 -200 {lab=vout}
N 2620 -200 2700 -200 {lab=vout}
N 2300 -20 2300 0 {lab=vcm}
N 2480 -20 2480 0 {lab=vcm}
N 2300 0 2480 0 {lab=vcm}
N 2240 0 2300 0 {lab=vcm}
N 2300 -150 2230 -150 {lab=vss}
N 2480 -150 2540 -150 {lab=vdd}
N 2300 -50 2230 -50 {lab=vss}
N 2480 -50 2540 -50 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 -150 0 1 {name=M39 model=sg13_lv_nmos spiceprefix=X l=0.25u w=1u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 -150 2 1 {name=M40 model=sg13_lv_pmos spiceprefix=X l=0.25u w=2u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 -300 0 1 {name=M41 model=sg13_lv_nmos spiceprefix=X l=0.25u w=0.25u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 -300 2 1 {name=M42 model=sg13_lv_pmos spiceprefix=X l=0.25u w=1.25u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -180 3 0 {name=M43 model=sg13_lv_pmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
N 2300 -330 2300 -360 {lab=vout}
N 2300 -270 2300 -200 {lab=vout}
N 2300 -300 2230 -300 {lab=vss}
N 2480 -330 2480 -360 {lab=vout}
N 2480 -270 2480 -200 {lab=vout}
N 2480 -300 2540 -300 {lab=vdd}
C {lab_pin.sym} 2340 -300 0 1 {name=l115 lab=p2db}
C {lab_pin.sym} 2440 -300 0 0 {name=l116 lab=p2dd}
C {lab_pin.sym} 2230 -300 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 2540 -300 0 1 {name=l118 lab=vdd}
N 1530 -200 1530 -300 {lab=vx}
N 1590 -200 1590 -300 {lab=vx}
C {lab_pin.sym} 1560 -160 3 0 {name=l119 lab=p2}
C {lab_pin.sym} 1560 -200 1 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 -50 2 0 {name=M36 model=sg13_lv_nmos spiceprefix=X l=0.5u w=0.5u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 -50 0 0 {name=M37 model=sg13_lv_pmos spiceprefix=X l=0.5u w=1u ng=1 m=1}
C {lab_pin.sym} 2340 -150 0 1 {name=l22 lab=p2d}
C {lab_pin.sym} 2440 -150 0 0 {name=l23 lab=p2db}
C {lab_pin.sym} 2340 -50 0 1 {name=l24 lab=p1d}
C {lab_pin.sym} 2440 -50 0 0 {name=l25 lab=p1db}
C {lab_pin.sym} 2230 -150 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 2540 -150 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 2230 -50 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 2540 -50 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 2240 0 0 0 {name=l30 lab=vcm}
C {lab_wire.sym} 2240 -100 0 0 {name=l31 lab=bp2}
N 1160 -480 1140 -480 {lab=vx}
N 1140 -480 1140 -300 {lab=vx}
N 1220 -480 1240 -480 {lab=vout}
N 1240 -480 1240 -360 {lab=vout}
N 1300 -480 1280 -480 {lab=vx}
N 1280 -480 1280 -300 {lab=vx}
N 1360 -480 1380 -480 {lab=vout}
N 1380 -480 1380 -360 {lab=vout}
N 1440 -480 1420 -480 {lab=vx}
N 1420 -480 1420 -300 {lab=vx}
N 1500 -480 1520 -480 {lab=vout}
N 1520 -480 1520 -360 {lab=vout}
N 1580 -480 1560 -480 {lab=vx}
N 1560 -480 1560 -300 {lab=vx}
N 1640 -480 1660 -480 {lab=vout}
N 1660 -480 1660 -360 {lab=vout}
N 1720 -480 1700 -480 {lab=vx}
N 1700 -480 1700 -300 {lab=vx}
N 1780 -480 1800 -480 {lab=vout}
N 1800 -480 1800 -360 {lab=vout}
N 1240 -360 1380 -360 {lab=vout}
N 1380 -360 1520 -360 {lab=vout}
N 1520 -360 1660 -360 {lab=vout}
N 1660 -360 1800 -360 {lab=vout}
N 1800 -360 2300 -360 {lab=vout}
N 2300 -360 2480 -360 {lab=vout}
N 2480 -360 2620 -360 {lab=vout}
N 2620 -360 2620 -200 {lab=vout}
C {sg13g2_pr/cap_cmim.sym} 1190 -480 3 1 {name=C3 model=cap_cmim spiceprefix=X w=8.11u l=8.11u m=1}
C {sg13g2_pr/cap_cmim.sym} 1330 -480 3 1 {name=C4 model=cap_cmim spiceprefix=X w=8.11u l=8.11u m=1}
C {sg13g2_pr/cap_cmim.sym} 1470 -480 3 1 {name=C5 model=cap_cmim spiceprefix=X w=8.11u l=8.11u m=1}
C {sg13g2_pr/cap_cmim.sym} 1610 -480 3 1 {name=C6 model=cap_cmim spiceprefix=X w=8.11u l=8.11u m=1}
C {sg13g2_pr/cap_cmim.sym} 1750 -480 3 1 {name=C7 model=cap_cmim spiceprefix=X w=8.11u l=8.11u m=1}
C {lab_wire.sym} 2000 -360 0 0 {name=l32 lab=vout}
N 140 590 140 520 {lab=phi1}
N 140 520 140 660 {lab=phi1}
N 80 590 140 590 {lab=phi1}
N 140 520 160 520 {lab=phi1}
N 140 660 160 660 {lab=phi1}
N 200 520 200 490 {lab=vdd}
N 200 490 200 460 {lab=vdd}
N 200 550 200 630 {lab=p1b}
N 200 660 200 690 {lab=vss}
N 200 690 200 720 {lab=vss}
N 200 590 380 590 {lab=p1b}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 520 0 0 {name=M2 model=sg13_lv_pmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 660 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 200 460 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 200 720 0 0 {name=l34 lab=vss}
C {lab_wire.sym} 320 590 0 0 {name=l35 lab=p1b}
N 380 520 380 660 {lab=p1b}
N 380 520 400 520 {lab=p1b}
N 380 660 400 660 {lab=p1b}
N 440 520 440 490 {lab=vdd}
N 440 490 440 460 {lab=vdd}
N 440 550 440 630 {lab=p1}
N 440 660 440 690 {lab=vss}
N 440 690 440 720 {lab=vss}
N 440 590 620 590 {lab=p1}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 520 0 0 {name=M4 model=sg13_lv_pmos spiceprefix=X l=0.13u w=2u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 660 0 0 {name=M3 model=sg13_lv_nmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {lab_pin.sym} 440 460 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 440 720 0 0 {name=l37 lab=vss}
C {lab_wire.sym} 560 590 0 0 {name=l38 lab=p1}
N 620 380 620 520 {lab=p1}
N 620 520 620 660 {lab=p1}
N 620 520 640 520 {lab=p1}
N 620 660 640 660 {lab=p1}
N 680 520 680 490 {lab=vdd}
N 680 490 680 460 {lab=vdd}
N 680 550 680 630 {lab=p1x1}
N 680 660 680 690 {lab=vss}
N 680 690 680 720 {lab=vss}
N 680 590 860 590 {lab=p1x1}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 520 0 0 {name=M6 model=sg13_lv_pmos spiceprefix=X l=0.5u w=0.6u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 660 0 0 {name=M5 model=sg13_lv_nmos spiceprefix=X l=0.5u w=0.3u ng=1 m=1}
C {lab_pin.sym} 680 460 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 680 720 0 0 {name=l40 lab=vss}
C {lab_wire.sym} 820 590 0 0 {name=l41 lab=p1x1}
N 860 520 860 660 {lab=p1x1}
N 860 520 880 520 {lab=p1x1}
N 860 660 880 660 {lab=p1x1}
N 920 520 920 490 {lab=vdd}
N 920 490 920 460 {lab=vdd}
N 920 550 920 630 {lab=p1x2}
N 920 660 920 690 {lab=vss}
N 920 690 920 720 {lab=vss}
N 920 590 1160 590 {lab=p1x2}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 520 0 0 {name=M8 model=sg13_lv_pmos spiceprefix=X l=0.5u w=0.6u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 660 0 0 {name=M7 model=sg13_lv_nmos spiceprefix=X l=0.5u w=0.3u ng=1 m=1}
C {lab_pin.sym} 920 460 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 920 720 0 0 {name=l43 lab=vss}
C {lab_wire.sym} 1100 590 0 0 {name=l44 lab=p1x2}
N 1160 550 1160 660 {lab=p1x2}
N 1160 550 1180 550 {lab=p1x2}
N 1160 660 1180 660 {lab=p1x2}
N 620 380 1140 380 {lab=p1}
N 1140 380 1360 380 {lab=p1}
N 1140 380 1140 460 {lab=p1}
N 1140 460 1180 460 {lab=p1}
N 1360 380 1360 660 {lab=p1}
N 1360 660 1380 660 {lab=p1}
N 1220 460 1220 430 {lab=vdd}
N 1220 430 1220 400 {lab=vdd}
N 1220 490 1220 520 {lab=p1dn}
N 1220 550 1280 550 {lab=vdd}
N 1220 580 1220 605 {lab=p1db}
N 1220 605 1220 630 {lab=p1db}
N 1220 605 1420 605 {lab=p1db}
N 1420 605 1420 630 {lab=p1db}
N 1420 605 1600 605 {lab=p1db}
N 1220 660 1220 690 {lab=vss}
N 1220 690 1220 720 {lab=vss}
N 1420 660 1420 690 {lab=vss}
N 1420 690 1420 720 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 460 0 0 {name=M11 model=sg13_lv_pmos spiceprefix=X l=0.13u w=2u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 550 0 0 {name=M12 model=sg13_lv_pmos spiceprefix=X l=0.13u w=2u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 660 0 0 {name=M10 model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 660 0 0 {name=M9 model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 1220 400 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1280 550 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 1220 720 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1420 720 0 0 {name=l48 lab=vss}
C {lab_wire.sym} 1220 505 0 1 {name=l49 lab=p1dn}
C {lab_wire.sym} 1540 605 0 0 {name=l50 lab=p1db}
N 1600 520 1600 660 {lab=p1db}
N 1600 520 1620 520 {lab=p1db}
N 1600 660 1620 660 {lab=p1db}
N 1660 520 1660 490 {lab=vdd}
N 1660 490 1660 460 {lab=vdd}
N 1660 550 1660 630 {lab=p1d}
N 1660 660 1660 690 {lab=vss}
N 1660 690 1660 720 {lab=vss}
N 1660 590 1800 590 {lab=p1d}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 520 0 0 {name=M14 model=sg13_lv_pmos spiceprefix=X l=0.13u w=2u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 660 0 0 {name=M13 model=sg13_lv_nmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {lab_pin.sym} 1660 460 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1660 720 0 0 {name=l52 lab=vss}
C {lab_wire.sym} 1780 590 0 0 {name=l53 lab=p1d}
N 140 1050 140 980 {lab=phi2}
N 140 980 140 1120 {lab=phi2}
N 80 1050 140 1050 {lab=phi2}
N 140 980 160 980 {lab=phi2}
N 140 1120 160 1120 {lab=phi2}
N 200 980 200 950 {lab=vdd}
N 200 950 200 920 {lab=vdd}
N 200 1010 200 1090 {lab=p2b}
N 200 1120 200 1150 {lab=vss}
N 200 1150 200 1180 {lab=vss}
N 200 1050 380 1050 {lab=p2b}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 980 0 0 {name=M16 model=sg13_lv_pmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 1120 0 0 {name=M15 model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 200 920 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 200 1180 0 0 {name=l55 lab=vss}
C {lab_wire.sym} 320 1050 0 0 {name=l56 lab=p2b}
N 380 980 380 1120 {lab=p2b}
N 380 980 400 980 {lab=p2b}
N 380 1120 400 1120 {lab=p2b}
N 440 980 440 950 {lab=vdd}
N 440 950 440 920 {lab=vdd}
N 440 1010 440 1090 {lab=p2}
N 440 1120 440 1150 {lab=vss}
N 440 1150 440 1180 {lab=vss}
N 440 1050 620 1050 {lab=p2}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 980 0 0 {name=M18 model=sg13_lv_pmos spiceprefix=X l=0.13u w=2u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1120 0 0 {name=M17 model=sg13_lv_nmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {lab_pin.sym} 440 920 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 440 1180 0 0 {name=l58 lab=vss}
C {lab_wire.sym} 560 1050 0 0 {name=l59 lab=p2}
N 620 840 620 980 {lab=p2}
N 620 980 620 1120 {lab=p2}
N 620 980 640 980 {lab=p2}
N 620 1120 640 1120 {lab=p2}
N 680 980 680 950 {lab=vdd}
N 680 950 680 920 {lab=vdd}
N 680 1010 680 1090 {lab=p2x1}
N 680 1120 680 1150 {lab=vss}
N 680 1150 680 1180 {lab=vss}
N 680 1050 860 1050 {lab=p2x1}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 980 0 0 {name=M20 model=sg13_lv_pmos spiceprefix=X l=0.5u w=0.6u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1120 0 0 {name=M19 model=sg13_lv_nmos spiceprefix=X l=0.5u w=0.3u ng=1 m=1}
C {lab_pin.sym} 680 920 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 680 1180 0 0 {name=l61 lab=vss}
C {lab_wire.sym} 820 1050 0 0 {name=l62 lab=p2x1}
N 860 980 860 1120 {lab=p2x1}
N 860 980 880 980 {lab=p2x1}
N 860 1120 880 1120 {lab=p2x1}
N 920 980 920 950 {lab=vdd}
N 920 950 920 920 {lab=vdd}
N 920 1010 920 1090 {lab=p2x2}
N 920 1120 920 1150 {lab=vss}
N 920 1150 920 1180 {lab=vss}
N 920 1050 1160 1050 {lab=p2x2}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 980 0 0 {name=M22 model=sg13_lv_pmos spiceprefix=X l=0.5u w=0.6u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1120 0 0 {name=M21 model=sg13_lv_nmos spiceprefix=X l=0.5u w=0.3u ng=1 m=1}
C {lab_pin.sym} 920 920 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 920 1180 0 0 {name=l64 lab=vss}
C {lab_wire.sym} 1100 1050 0 0 {name=l65 lab=p2x2}
N 1160 1010 1160 1120 {lab=p2x2}
N 1160 1010 1180 1010 {lab=p2x2}
N 1160 1120 1180 1120 {lab=p2x2}
N 620 840 1140 840 {lab=p2}
N 1140 840 1360 840 {lab=p2}
N 1140 840 1140 920 {lab=p2}
N 1140 920 1180 920 {lab=p2}
N 1360 840 1360 1120 {lab=p2}
N 1360 1120 1380 1120 {lab=p2}
N 1220 920 1220 890 {lab=vdd}
N 1220 890 1220 860 {lab=vdd}
N 1220 950 1220 980 {lab=p2dn}
N 1220 1010 1280 1010 {lab=vdd}
N 1220 1040 1220 1065 {lab=p2db}
N 1220 1065 1220 1090 {lab=p2db}
N 1220 1065 1420 1065 {lab=p2db}
N 1420 1065 1420 1090 {lab=p2db}
N 1420 1065 1600 1065 {lab=p2db}
N 1220 1120 1220 1150 {lab=vss}
N 1220 1150 1220 1180 {lab=vss}
N 1420 1120 1420 1150 {lab=vss}
N 1420 1150 1420 1180 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 920 0 0 {name=M25 model=sg13_lv_pmos spiceprefix=X l=0.13u w=2u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1010 0 0 {name=M26 model=sg13_lv_pmos spiceprefix=X l=0.13u w=2u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1120 0 0 {name=M24 model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1120 0 0 {name=M23 model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 1220 860 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 1280 1010 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1220 1180 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 1420 1180 0 0 {name=l69 lab=vss}
C {lab_wire.sym} 1220 965 0 1 {name=l70 lab=p2dn}
C {lab_wire.sym} 1540 1065 0 0 {name=l71 lab=p2db}
N 1600 980 1600 1120 {lab=p2db}
N 1600 980 1620 980 {lab=p2db}
N 1600 1120 1620 1120 {lab=p2db}
N 1660 980 1660 950 {lab=vdd}
N 1660 950 1660 920 {lab=vdd}
N 1660 1010 1660 1090 {lab=p2d}
N 1660 1120 1660 1150 {lab=vss}
N 1660 1150 1660 1180 {lab=vss}
N 1660 1050 1800 1050 {lab=p2d}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 980 0 0 {name=M28 model=sg13_lv_pmos spiceprefix=X l=0.13u w=2u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 1120 0 0 {name=M27 model=sg13_lv_nmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {lab_pin.sym} 1660 920 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} 1660 1180 0 0 {name=l73 lab=vss}
C {lab_wire.sym} 1780 1050 0 0 {name=l74 lab=p2d}
C {sg13g2_pr/cap_cpara.sym} 2100 500 0 0 {name=C8 model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 2100 470 0 0 {name=l75 lab=bp1}
C {lab_pin.sym} 2100 530 0 0 {name=l76 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2280 500 0 0 {name=C9 model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 2280 470 0 0 {name=l77 lab=bp2}
C {lab_pin.sym} 2280 530 0 0 {name=l78 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2460 500 0 0 {name=C10 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 2460 470 0 0 {name=l79 lab=tp1}
C {lab_pin.sym} 2460 530 0 0 {name=l80 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2640 500 0 0 {name=C11 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 2640 470 0 0 {name=l81 lab=tp2}
C {lab_pin.sym} 2640 530 0 0 {name=l82 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2820 500 0 0 {name=C12 model=cparasitic spiceprefix=X C=8f}
C {lab_pin.sym} 2820 470 0 0 {name=l83 lab=vx}
C {lab_pin.sym} 2820 530 0 0 {name=l84 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 660 0 0 {name=C13 model=cparasitic spiceprefix=X C=12f}
C {lab_pin.sym} 2100 630 0 0 {name=l85 lab=vout}
C {lab_pin.sym} 2100 690 0 0 {name=l86 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2280 660 0 0 {name=C14 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 2280 630 0 0 {name=l87 lab=p1d}
C {lab_pin.sym} 2280 690 0 0 {name=l88 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2460 660 0 0 {name=C15 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 2460 630 0 0 {name=l89 lab=p1db}
C {lab_pin.sym} 2460 690 0 0 {name=l90 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2640 660 0 0 {name=C16 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 2640 630 0 0 {name=l91 lab=p2d}
C {lab_pin.sym} 2640 690 0 0 {name=l92 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2820 660 0 0 {name=C17 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 2820 630 0 0 {name=l93 lab=p2db}
C {lab_pin.sym} 2820 690 0 0 {name=l94 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 820 0 0 {name=C18 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 2100 790 0 0 {name=l95 lab=p1b}
C {lab_pin.sym} 2100 850 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2280 820 0 0 {name=C19 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 2280 790 0 0 {name=l97 lab=p2b}
C {lab_pin.sym} 2280 850 0 0 {name=l98 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2460 820 0 0 {name=C21 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 2460 790 0 0 {name=l99 lab=p1}
C {lab_pin.sym} 2460 850 0 0 {name=l100 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2640 820 0 0 {name=C22 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 2640 790 0 0 {name=l101 lab=p2}
C {lab_pin.sym} 2640 850 0 0 {name=l102 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2820 820 0 0 {name=C23 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 2820 790 0 0 {name=l103 lab=p1x1}
C {lab_pin.sym} 2820 850 0 0 {name=l104 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 980 0 0 {name=C24 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 2100 950 0 0 {name=l105 lab=p1x2}
C {lab_pin.sym} 2100 1010 0 0 {name=l106 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2280 980 0 0 {name=C25 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 2280 950 0 0 {name=l107 lab=p2x1}
C {lab_pin.sym} 2280 1010 0 0 {name=l108 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2460 980 0 0 {name=C26 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 2460 950 0 0 {name=l109 lab=p2x2}
C {lab_pin.sym} 2460 1010 0 0 {name=l110 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2640 980 0 0 {name=C27 model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 2640 950 0 0 {name=l111 lab=vin}
C {lab_pin.sym} 2640 1010 0 0 {name=l112 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2820 980 0 0 {name=C28 model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 2820 950 0 0 {name=l113 lab=vcm}
C {lab_pin.sym} 2820 1010 0 0 {name=l114 lab=vss}
T {Bottom plate and wire} 2060 545 0 0 0.2 0.2 {}
T {vx wire to the comparator} 2780 545 0 0 0.2 0.2 {}
T {Cf bottom plates and
the output wire} 2060 705 0 0 0.2 0.2 {}
C {ipin.sym} 1240 150 0 0 {name=p9 lab=en1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 150 0 0 {name=M44 model=sg13_lv_nmos spiceprefix=X l=0.13u w=1.2u ng=1 m=1}
C {lab_pin.sym} 1380 150 0 0 {name=l121 lab=en1k}
C {lab_pin.sym} 1420 120 0 1 {name=l122 lab=vx}
C {lab_pin.sym} 1420 180 0 1 {name=l123 lab=vx}
C {lab_pin.sym} 1420 150 0 1 {name=l124 lab=vss}
T {Comparator enable dummy. Its gate on en1 sits under
vx on both sides, so no channel forms, and its overlap
gives back at each enable edge the charge that the
comparator input takes from vx} 1460 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 150 0 0 {name=M49 model=sg13_lv_pmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {lab_pin.sym} 1180 150 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 1220 120 0 1 {name=l126 lab=en1}
C {lab_pin.sym} 1220 180 0 1 {name=l127 lab=en1k}
C {lab_pin.sym} 1220 150 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=M50 model=sg13_lv_nmos spiceprefix=X l=1u w=0.15u ng=1 m=1}
C {lab_pin.sym} 1180 250 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 1220 220 0 1 {name=l130 lab=en1}
C {lab_pin.sym} 1220 280 0 1 {name=l131 lab=en1k}
C {lab_pin.sym} 1220 250 0 1 {name=l132 lab=vss}
T {en1 rises through the PMOS at once, as the first stage
takes its charge, and falls through the PMOS only to about
its threshold and then slowly through the weak NMOS,
as the first stage's tail node floats up} 1000 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1260 0 0 {name=M46 model=sg13_lv_pmos spiceprefix=X l=0.13u w=0.6u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1360 0 0 {name=M45 model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.3u ng=1 m=1}
C {lab_pin.sym} 1880 1260 0 0 {name=l133 lab=p2x2}
C {lab_pin.sym} 1880 1360 0 0 {name=l134 lab=p2x2}
C {lab_pin.sym} 1920 1230 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1920 1260 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 1920 1290 0 1 {name=l137 lab=p2dx}
C {lab_pin.sym} 1920 1330 0 1 {name=l138 lab=p2dx}
C {lab_pin.sym} 1920 1360 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1920 1390 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1260 0 0 {name=M48 model=sg13_lv_pmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1360 0 0 {name=M47 model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.5u ng=1 m=1}
C {lab_pin.sym} 2080 1260 0 0 {name=l141 lab=p2dx}
C {lab_pin.sym} 2080 1360 0 0 {name=l142 lab=p2dx}
C {lab_pin.sym} 2120 1230 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 2120 1260 0 1 {name=l144 lab=vdd}
C {lab_pin.sym} 2120 1290 0 1 {name=l145 lab=p2dd}
C {lab_pin.sym} 2120 1330 0 1 {name=l146 lab=p2dd}
C {lab_pin.sym} 2120 1360 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 2120 1390 0 1 {name=l148 lab=vss}
T {S8 PMOS DUMMY DRIVE} 1900 1160 0 0 0.5 0.5 {}
T {Two inverters from p2x2 fall as p2db rises, so the PMOS dummy
of S8 turns on with S8's PMOS and not one inverter later as on p2d} 1880 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2280 1140 0 0 {name=C29 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 2280 1110 0 0 {name=l149 lab=p2dd}
C {lab_pin.sym} 2280 1170 0 0 {name=l150 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2460 1140 0 0 {name=C30 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 2460 1110 0 0 {name=l151 lab=en1k}
C {lab_pin.sym} 2460 1170 0 0 {name=l152 lab=vss}
