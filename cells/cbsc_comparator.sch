v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FIRST STAGE} 120 -620 0 0 0.5 0.5 {}
T {SECOND STAGE} 820 -620 0 0 0.5 0.5 {}
T {THIRD STAGE} 1520 -620 0 0 0.5 0.5 {}
T {LEVEL CONVERTER} 2340 -620 0 0 0.5 0.5 {}
T {TRACKING THRESHOLD} 3160 -620 0 0 0.5 0.5 {}
T {OUTPUT DRIVERS} 3560 -620 0 0 0.5 0.5 {}
T {ENABLE INVERTER} 4380 -620 0 0 0.5 0.5 {}
T {WIRE ESTIMATES} 120 520 0 0 0.5 0.5 {}
T {12.9 kOhm drops 0.18 V at 14 uA.
More puts XM1A in triode at fast.} 330 -350 0 0 0.2 0.2 {}
T {4 uA/um keeps VGS above the load drop
at fast, where the gates sit at vdd} 320 20 0 0 0.2 0.2 {}
T {The switch sits above the tail
to keep its charge off vbn} 570 150 0 0 0.2 0.2 {}
T {28 uA, 28 times the vbn unit} 570 280 0 0 0.2 0.2 {}
T {25 kOhm drops 0.3 V at 12 uA} 1030 -350 0 0 0.2 0.2 {}
T {2 uA/um. Narrow, for a small
Miller load on the first stage} 1020 20 0 0 0.2 0.2 {}
T {Overlap capacitance of XN2A/B
cancels most of the XM2A
Miller load} 1400 -185 0 0 0.2 0.2 {}
T {24 uA for bandwidth} 1270 280 0 0 0.2 0.2 {}
T {8 uA/um, small gate load on the third stage} 2560 20 0 0 0.2 0.2 {}
T {Cuts the mirror supply when off,
so XLR draws no current} 2810 -460 0 0 0.2 0.2 {}
T {Holds yp low when off} 3090 215 0 0 0.2 0.2 {}
T {Copy of XLD. At balance it carries
12 uA, and the threshold tracks ld
at every corner.} 3200 -475 0 0 0.2 0.2 {}
T {12 uA sink, half the converter tail} 3340 340 0 0 0.2 0.2 {}
T {1 um series pull-up, sized for two
inverter inputs and the wire} 3760 -460 0 0 0.2 0.2 {}
T {NOR with enb holds outp low while off} 3620 -70 0 0 0.2 0.2 {}
T {NOR with enb holds outn low while off} 4020 400 0 0 0.2 0.2 {}
C {iopin.sym} 120 -480 0 1 {name=p1 lab=vdd}
C {iopin.sym} 340 360 0 1 {name=p2 lab=vss}
C {ipin.sym} 100 0 0 0 {name=p3 lab=inp}
C {ipin.sym} 560 -120 0 0 {name=p4 lab=inn}
C {iopin.sym} 520 0 0 1 {name=p10 lab=vth}
C {ipin.sym} 340 170 0 0 {name=p5 lab=en1}
C {ipin.sym} 4400 -350 0 0 {name=p6 lab=en23}
C {ipin.sym} 340 290 0 0 {name=p7 lab=vbn}
C {opin.sym} 3980 -240 0 0 {name=p8 lab=outp}
C {opin.sym} 4380 230 0 0 {name=p9 lab=outn}
N 120 -480 680 -480 {lab=vdd}
N 200 -350 200 -480 {lab=vdd}
N 680 -450 680 -480 {lab=vdd}
N 200 -290 200 -30 {lab=a1n}
N 680 -390 680 -30 {lab=a1p}
N 100 0 160 0 {lab=inp}
N 520 0 640 0 {lab=vth}
N 560 -30 560 0 {lab=vth}
N 560 -120 560 -90 {lab=inn}
N 200 0 260 0 {lab=vss}
N 680 0 740 0 {lab=vss}
N 200 30 200 80 {lab=s1}
N 680 30 680 80 {lab=s1}
N 200 80 440 80 {lab=s1}
N 440 80 680 80 {lab=s1}
N 440 80 440 140 {lab=s1}
N 340 170 400 170 {lab=en1}
N 440 170 500 170 {lab=vss}
N 440 200 440 260 {lab=t1}
N 340 290 400 290 {lab=vbn}
N 440 290 440 320 {lab=vss}
N 440 320 440 360 {lab=vss}
N 340 360 440 360 {lab=vss}
N 200 -250 780 -250 {lab=a1n}
N 780 -250 780 -210 {lab=a1n}
N 680 -40 840 -40 {lab=a1p}
N 840 -40 840 0 {lab=a1p}
N 840 0 860 0 {lab=a1p}
C {sg13g2_pr/rppd.sym} 200 -320 0 0 {name=R1A model=rppd spiceprefix=X w=0.5u l=24.46u b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 680 -420 0 1 {name=R1B model=rppd spiceprefix=X w=0.5u l=24.46u b=0 m=1 body=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 0 0 0 {name=M1A model=sg13_lv_nmos spiceprefix=X l=0.13u w=3.5u ng=1 m=1}
C {sg13g2_pr/rppd.sym} 560 -60 0 0 {name=RSH model=rppd spiceprefix=X w=0.6u l=7.5u b=0 m=1 body=vss}
T {Threshold resistor: the shift currents
from the sources drop V_e and V_f here} 360 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 0 0 0 {name=M1B model=sg13_lv_nmos spiceprefix=X l=0.13u w=3.5u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 170 0 0 {name=S1 model=sg13_lv_nmos spiceprefix=X l=0.13u w=4u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 290 0 0 {name=T1 model=sg13_lv_nmos spiceprefix=X l=1u w=28u ng=4 m=1}
C {lab_pin.sym} 260 0 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 500 170 0 1 {name=l3 lab=vss}
C {lab_wire.sym} 300 -250 0 1 {name=l4 lab=a1n}
C {lab_wire.sym} 760 -40 0 0 {name=l5 lab=a1p}
C {lab_wire.sym} 320 80 0 1 {name=l6 lab=s1}
C {lab_wire.sym} 440 230 0 1 {name=l7 lab=t1}
N 860 -480 1380 -480 {lab=vdd}
N 900 -350 900 -480 {lab=vdd}
N 1380 -450 1380 -480 {lab=vdd}
N 900 -290 900 -30 {lab=a2n}
N 1380 -390 1380 -30 {lab=a2p}
N 900 0 960 0 {lab=vss}
N 1380 0 1440 0 {lab=vss}
N 1060 -160 1060 -180 {lab=a2n}
N 1060 -180 900 -180 {lab=a2n}
N 1060 -100 1060 -80 {lab=a2n}
N 1060 -80 900 -80 {lab=a2n}
N 1060 -130 990 -130 {lab=vss}
N 1220 -160 1220 -180 {lab=a2p}
N 1220 -180 1380 -180 {lab=a2p}
N 1220 -100 1220 -80 {lab=a2p}
N 1220 -80 1380 -80 {lab=a2p}
N 1220 -130 1280 -130 {lab=vss}
N 840 -40 1160 -40 {lab=a1p}
N 1160 -40 1160 -130 {lab=a1p}
N 1160 -130 1180 -130 {lab=a1p}
N 780 -210 1120 -210 {lab=a1n}
N 1120 -210 1120 -130 {lab=a1n}
N 1120 -130 1120 0 {lab=a1n}
N 1100 -130 1120 -130 {lab=a1n}
N 1120 0 1340 0 {lab=a1n}
N 900 30 900 80 {lab=s2}
N 1380 30 1380 80 {lab=s2}
N 900 80 1140 80 {lab=s2}
N 1140 80 1380 80 {lab=s2}
N 1140 80 1140 140 {lab=s2}
N 1140 170 1200 170 {lab=vss}
N 1140 200 1140 260 {lab=t2}
N 1140 290 1140 320 {lab=vss}
N 1140 320 1140 360 {lab=vss}
N 900 -250 1480 -250 {lab=a2n}
N 1480 -250 1480 -210 {lab=a2n}
N 1380 -40 1540 -40 {lab=a2p}
N 1540 -40 1540 0 {lab=a2p}
N 1540 0 1560 0 {lab=a2p}
C {sg13g2_pr/rppd.sym} 900 -320 0 0 {name=R2A model=rppd spiceprefix=X w=0.5u l=7.36u b=5 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 1380 -420 0 1 {name=R2B model=rppd spiceprefix=X w=0.5u l=7.36u b=5 m=1 body=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 0 0 0 {name=M2A model=sg13_lv_nmos spiceprefix=X l=0.13u w=6u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 0 0 0 {name=M2B model=sg13_lv_nmos spiceprefix=X l=0.13u w=6u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -130 0 1 {name=N2B model=sg13_lv_nmos spiceprefix=X l=0.13u w=3.6u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -130 0 0 {name=N2A model=sg13_lv_nmos spiceprefix=X l=0.13u w=3.6u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 170 0 0 {name=S2 model=sg13_lv_nmos spiceprefix=X l=0.13u w=4u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 290 0 0 {name=T2 model=sg13_lv_nmos spiceprefix=X l=1u w=24u ng=4 m=1}
C {lab_pin.sym} 860 -480 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 960 0 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 1440 0 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 990 -130 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1280 -130 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 1100 170 0 0 {name=l13 lab=en23}
C {lab_pin.sym} 1200 170 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1100 290 0 0 {name=l15 lab=vbn}
C {lab_pin.sym} 1140 360 0 0 {name=l16 lab=vss}
C {lab_wire.sym} 960 -250 0 1 {name=l17 lab=a2n}
C {lab_wire.sym} 1460 -40 0 0 {name=l18 lab=a2p}
C {lab_wire.sym} 1020 80 0 1 {name=l19 lab=s2}
C {lab_wire.sym} 1140 230 0 1 {name=l20 lab=t2}
N 1560 -480 2080 -480 {lab=vdd}
N 1600 -350 1600 -480 {lab=vdd}
N 2080 -450 2080 -480 {lab=vdd}
N 1600 -290 1600 -30 {lab=a3n}
N 2080 -390 2080 -30 {lab=a3p}
N 1600 0 1660 0 {lab=vss}
N 2080 0 2140 0 {lab=vss}
N 1760 -160 1760 -180 {lab=a3n}
N 1760 -180 1600 -180 {lab=a3n}
N 1760 -100 1760 -80 {lab=a3n}
N 1760 -80 1600 -80 {lab=a3n}
N 1760 -130 1690 -130 {lab=vss}
N 1920 -160 1920 -180 {lab=a3p}
N 1920 -180 2080 -180 {lab=a3p}
N 1920 -100 1920 -80 {lab=a3p}
N 1920 -80 2080 -80 {lab=a3p}
N 1920 -130 1980 -130 {lab=vss}
N 1540 -40 1860 -40 {lab=a2p}
N 1860 -40 1860 -130 {lab=a2p}
N 1860 -130 1880 -130 {lab=a2p}
N 1480 -210 1820 -210 {lab=a2n}
N 1820 -210 1820 -130 {lab=a2n}
N 1820 -130 1820 0 {lab=a2n}
N 1800 -130 1820 -130 {lab=a2n}
N 1820 0 2040 0 {lab=a2n}
N 1600 30 1600 80 {lab=s3}
N 2080 30 2080 80 {lab=s3}
N 1600 80 1840 80 {lab=s3}
N 1840 80 2080 80 {lab=s3}
N 1840 80 1840 140 {lab=s3}
N 1840 170 1900 170 {lab=vss}
N 1840 200 1840 260 {lab=t3}
N 1840 290 1840 320 {lab=vss}
N 1840 320 1840 360 {lab=vss}
N 1600 -250 2180 -250 {lab=a3n}
N 2180 -250 2180 -210 {lab=a3n}
N 2080 -40 2380 -40 {lab=a3p}
N 2380 -40 2380 0 {lab=a3p}
N 2380 0 2400 0 {lab=a3p}
C {sg13g2_pr/rppd.sym} 1600 -320 0 0 {name=R3A model=rppd spiceprefix=X w=0.5u l=7.36u b=5 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 2080 -420 0 1 {name=R3B model=rppd spiceprefix=X w=0.5u l=7.36u b=5 m=1 body=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 0 0 0 {name=M3A model=sg13_lv_nmos spiceprefix=X l=0.13u w=6u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 0 0 0 {name=M3B model=sg13_lv_nmos spiceprefix=X l=0.13u w=6u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -130 0 1 {name=N3B model=sg13_lv_nmos spiceprefix=X l=0.13u w=3.6u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -130 0 0 {name=N3A model=sg13_lv_nmos spiceprefix=X l=0.13u w=3.6u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 170 0 0 {name=S3 model=sg13_lv_nmos spiceprefix=X l=0.13u w=4u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 290 0 0 {name=T3 model=sg13_lv_nmos spiceprefix=X l=1u w=24u ng=4 m=1}
C {lab_pin.sym} 1560 -480 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1660 0 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 2140 0 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1690 -130 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 1980 -130 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1800 170 0 0 {name=l26 lab=en23}
C {lab_pin.sym} 1900 170 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1800 290 0 0 {name=l28 lab=vbn}
C {lab_pin.sym} 1840 360 0 0 {name=l29 lab=vss}
C {lab_wire.sym} 1660 -250 0 1 {name=l30 lab=a3n}
C {lab_wire.sym} 2160 -40 0 0 {name=l31 lab=a3p}
C {lab_wire.sym} 1720 80 0 1 {name=l32 lab=s3}
C {lab_wire.sym} 1840 230 0 1 {name=l33 lab=t3}
N 2680 -460 2680 -500 {lab=vdd}
N 2680 -430 2680 -460 {lab=vdd}
N 2680 -400 2680 -340 {lab=lh}
N 2440 -340 2680 -340 {lab=lh}
N 2680 -340 2920 -340 {lab=lh}
N 2440 -300 2440 -340 {lab=lh}
N 2920 -300 2920 -340 {lab=lh}
N 2440 -270 2370 -270 {lab=vdd}
N 2920 -270 2980 -270 {lab=vdd}
N 2480 -270 2880 -270 {lab=ld}
N 2440 -240 2520 -240 {lab=ld}
N 2520 -240 2520 -270 {lab=ld}
N 2440 -240 2440 -30 {lab=ld}
N 2920 -240 2920 -30 {lab=yp}
N 2440 0 2500 0 {lab=vss}
N 2920 0 2980 0 {lab=vss}
N 2180 -210 2660 -210 {lab=a3n}
N 2660 -210 2660 0 {lab=a3n}
N 2660 0 2880 0 {lab=a3n}
N 2440 30 2440 80 {lab=sl}
N 2920 30 2920 80 {lab=sl}
N 2440 80 2680 80 {lab=sl}
N 2680 80 2920 80 {lab=sl}
N 2680 80 2680 140 {lab=sl}
N 2680 170 2740 170 {lab=vss}
N 2680 200 2680 260 {lab=tl}
N 2680 290 2680 320 {lab=vss}
N 2680 320 2680 360 {lab=vss}
N 2920 -150 3080 -150 {lab=yp}
N 3080 -150 3260 -150 {lab=yp}
N 3080 -150 3080 140 {lab=yp}
N 3080 170 3080 200 {lab=vss}
N 3080 200 3080 240 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 -430 0 0 {name=LH model=sg13_lv_pmos spiceprefix=X l=0.13u w=2u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 -270 0 1 {name=LD model=sg13_lv_pmos spiceprefix=X l=0.13u w=1.5u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -270 0 0 {name=LM model=sg13_lv_pmos spiceprefix=X l=0.13u w=1.5u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 0 0 0 {name=LA model=sg13_lv_nmos spiceprefix=X l=0.13u w=1.5u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 0 0 0 {name=LB model=sg13_lv_nmos spiceprefix=X l=0.13u w=1.5u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 170 0 0 {name=SL model=sg13_lv_nmos spiceprefix=X l=0.13u w=4u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 290 0 0 {name=TL model=sg13_lv_nmos spiceprefix=X l=1u w=24u ng=4 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 170 0 0 {name=LR model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.3u ng=1 m=1}
C {lab_pin.sym} 2680 -500 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 2640 -430 0 0 {name=l35 lab=enb}
C {lab_pin.sym} 2370 -270 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 2980 -270 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 2500 0 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 2980 0 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 2640 170 0 0 {name=l40 lab=en23}
C {lab_pin.sym} 2740 170 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 2640 290 0 0 {name=l42 lab=vbn}
C {lab_pin.sym} 2680 360 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 3040 170 0 0 {name=l44 lab=enb}
C {lab_pin.sym} 3080 240 0 0 {name=l45 lab=vss}
C {lab_wire.sym} 2560 -340 0 1 {name=l46 lab=lh}
C {lab_wire.sym} 2440 -150 0 1 {name=l47 lab=ld}
C {lab_wire.sym} 3000 -150 0 1 {name=l48 lab=yp}
C {lab_wire.sym} 2560 80 0 1 {name=l49 lab=sl}
C {lab_wire.sym} 2680 230 0 1 {name=l50 lab=tl}
N 3260 -150 3260 -270 {lab=yp}
N 3260 -270 3280 -270 {lab=yp}
N 3320 -270 3320 -300 {lab=vdd}
N 3320 -300 3320 -340 {lab=vdd}
N 3320 -240 3320 140 {lab=z}
N 3320 170 3380 170 {lab=vss}
N 3320 200 3320 260 {lab=tc}
N 3320 290 3320 320 {lab=vss}
N 3320 320 3320 360 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -270 0 0 {name=CP model=sg13_lv_pmos spiceprefix=X l=0.13u w=1.5u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 170 0 0 {name=SC model=sg13_lv_nmos spiceprefix=X l=0.13u w=4u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 290 0 0 {name=TC model=sg13_lv_nmos spiceprefix=X l=1u w=12u ng=2 m=1}
C {lab_pin.sym} 3320 -340 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 3280 170 0 0 {name=l52 lab=en23}
C {lab_pin.sym} 3380 170 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 3280 290 0 0 {name=l54 lab=vbn}
C {lab_pin.sym} 3320 360 0 0 {name=l55 lab=vss}
C {lab_wire.sym} 3320 230 0 1 {name=l56 lab=tc}
N 3320 -40 3480 -40 {lab=z}
N 3480 -430 3480 260 {lab=z}
N 3480 -430 3600 -430 {lab=z}
N 3480 -150 3600 -150 {lab=z}
N 3480 100 3600 100 {lab=z}
N 3480 260 3600 260 {lab=z}
N 3640 -430 3640 -460 {lab=vdd}
N 3640 -460 3640 -500 {lab=vdd}
N 3640 -400 3640 -360 {lab=outpx}
N 3640 -330 3700 -330 {lab=vdd}
N 3640 -300 3640 -180 {lab=outp}
N 3640 -240 3840 -240 {lab=outp}
N 3840 -240 3840 -180 {lab=outp}
N 3840 -240 3980 -240 {lab=outp}
N 3640 -150 3640 -120 {lab=vss}
N 3640 -120 3640 -90 {lab=vss}
N 3840 -150 3840 -120 {lab=vss}
N 3840 -120 3840 -90 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3620 -430 0 0 {name=PP1 model=sg13_lv_pmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3620 -330 0 0 {name=PP2 model=sg13_lv_pmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3620 -150 0 0 {name=PN1 model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.3u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3820 -150 0 0 {name=PN2 model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.3u ng=1 m=1}
C {lab_pin.sym} 3640 -500 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 3600 -330 0 0 {name=l58 lab=enb}
C {lab_pin.sym} 3700 -330 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 3800 -150 0 0 {name=l60 lab=enb}
C {lab_pin.sym} 3640 -90 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 3840 -90 0 0 {name=l62 lab=vss}
C {lab_wire.sym} 3400 -40 0 0 {name=l63 lab=z}
C {lab_wire.sym} 3640 -380 0 1 {name=l64 lab=outpx}
N 3640 100 3640 70 {lab=vdd}
N 3640 70 3640 40 {lab=vdd}
N 3640 130 3640 230 {lab=yb}
N 3640 260 3640 290 {lab=vss}
N 3640 290 3640 320 {lab=vss}
N 3640 180 3880 180 {lab=yb}
C {sg13g2_pr/sg13_lv_pmos.sym} 3620 100 0 0 {name=IP model=sg13_lv_pmos spiceprefix=X l=0.13u w=0.6u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3620 260 0 0 {name=IN model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.3u ng=1 m=1}
C {lab_pin.sym} 3640 40 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 3640 320 0 0 {name=l66 lab=vss}
C {lab_wire.sym} 3760 180 0 0 {name=l67 lab=yb}
N 3880 40 3880 320 {lab=yb}
N 3880 40 4000 40 {lab=yb}
N 3880 320 4000 320 {lab=yb}
N 4040 40 4040 10 {lab=vdd}
N 4040 10 4040 -20 {lab=vdd}
N 4040 70 4040 110 {lab=outnx}
N 4040 140 4100 140 {lab=vdd}
N 4040 170 4040 290 {lab=outn}
N 4040 230 4240 230 {lab=outn}
N 4240 230 4240 290 {lab=outn}
N 4240 230 4380 230 {lab=outn}
N 4040 320 4040 350 {lab=vss}
N 4040 350 4040 380 {lab=vss}
N 4240 320 4240 350 {lab=vss}
N 4240 350 4240 380 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4020 40 0 0 {name=QP1 model=sg13_lv_pmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 4020 140 0 0 {name=QP2 model=sg13_lv_pmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4020 320 0 0 {name=QN1 model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.3u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4220 320 0 0 {name=QN2 model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.3u ng=1 m=1}
C {lab_pin.sym} 4040 -20 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 4000 140 0 0 {name=l69 lab=enb}
C {lab_pin.sym} 4100 140 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 4200 320 0 0 {name=l71 lab=enb}
C {lab_pin.sym} 4040 380 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 4240 380 0 0 {name=l73 lab=vss}
C {lab_wire.sym} 4040 90 0 1 {name=l74 lab=outnx}
N 4540 -430 4540 -460 {lab=vdd}
N 4540 -460 4540 -500 {lab=vdd}
N 4540 -400 4540 -300 {lab=enb}
N 4540 -270 4540 -240 {lab=vss}
N 4540 -240 4540 -210 {lab=vss}
N 4480 -430 4500 -430 {lab=en23}
N 4480 -270 4500 -270 {lab=en23}
N 4480 -430 4480 -270 {lab=en23}
N 4400 -350 4480 -350 {lab=en23}
N 4540 -350 4680 -350 {lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} 4520 -430 0 0 {name=EP model=sg13_lv_pmos spiceprefix=X l=0.13u w=0.6u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4520 -270 0 0 {name=EN model=sg13_lv_nmos spiceprefix=X l=0.13u w=0.3u ng=1 m=1}
C {lab_pin.sym} 4540 -500 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 4540 -210 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 4680 -350 0 1 {name=l77 lab=enb}
C {sg13g2_pr/cap_cpara.sym} 200 640 0 0 {name=CINP model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 200 610 0 0 {name=l78 lab=inp}
C {lab_pin.sym} 200 670 0 0 {name=l79 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 380 640 0 0 {name=CINN model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 380 610 0 0 {name=l80 lab=inn}
C {sg13g2_pr/cap_cpara.sym} 2000 640 0 0 {name=CVTH model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 2000 610 0 0 {name=l200 lab=vth}
C {lab_pin.sym} 2000 670 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 380 670 0 0 {name=l81 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 560 640 0 0 {name=CEN1 model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 560 610 0 0 {name=l82 lab=en1}
C {lab_pin.sym} 560 670 0 0 {name=l83 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 740 640 0 0 {name=CEN23 model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 740 610 0 0 {name=l84 lab=en23}
C {lab_pin.sym} 740 670 0 0 {name=l85 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 920 640 0 0 {name=CVBN model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 920 610 0 0 {name=l86 lab=vbn}
C {lab_pin.sym} 920 670 0 0 {name=l87 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 640 0 0 {name=COUTP model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 1100 610 0 0 {name=l88 lab=outp}
C {lab_pin.sym} 1100 670 0 0 {name=l89 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 640 0 0 {name=COUTN model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 1280 610 0 0 {name=l90 lab=outn}
C {lab_pin.sym} 1280 670 0 0 {name=l91 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1460 640 0 0 {name=CA1P model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 1460 610 0 0 {name=l92 lab=a1p}
C {lab_pin.sym} 1460 670 0 0 {name=l93 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1640 640 0 0 {name=CA1N model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 1640 610 0 0 {name=l94 lab=a1n}
C {lab_pin.sym} 1640 670 0 0 {name=l95 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1820 640 0 0 {name=CA2P model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 1820 610 0 0 {name=l96 lab=a2p}
C {lab_pin.sym} 1820 670 0 0 {name=l97 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 800 0 0 {name=CA2N model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 200 770 0 0 {name=l98 lab=a2n}
C {lab_pin.sym} 200 830 0 0 {name=l99 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 380 800 0 0 {name=CA3P model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 380 770 0 0 {name=l100 lab=a3p}
C {lab_pin.sym} 380 830 0 0 {name=l101 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 560 800 0 0 {name=CA3N model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 560 770 0 0 {name=l102 lab=a3n}
C {lab_pin.sym} 560 830 0 0 {name=l103 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 740 800 0 0 {name=CS1 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 740 770 0 0 {name=l104 lab=s1}
C {lab_pin.sym} 740 830 0 0 {name=l105 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 920 800 0 0 {name=CS2 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 920 770 0 0 {name=l106 lab=s2}
C {lab_pin.sym} 920 830 0 0 {name=l107 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 800 0 0 {name=CS3 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 1100 770 0 0 {name=l108 lab=s3}
C {lab_pin.sym} 1100 830 0 0 {name=l109 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 800 0 0 {name=CSL model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 1280 770 0 0 {name=l110 lab=sl}
C {lab_pin.sym} 1280 830 0 0 {name=l111 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1460 800 0 0 {name=CT1 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 1460 770 0 0 {name=l112 lab=t1}
C {lab_pin.sym} 1460 830 0 0 {name=l113 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1640 800 0 0 {name=CT2 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 1640 770 0 0 {name=l114 lab=t2}
C {lab_pin.sym} 1640 830 0 0 {name=l115 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1820 800 0 0 {name=CT3 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 1820 770 0 0 {name=l116 lab=t3}
C {lab_pin.sym} 1820 830 0 0 {name=l117 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 960 0 0 {name=CTL model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 200 930 0 0 {name=l118 lab=tl}
C {lab_pin.sym} 200 990 0 0 {name=l119 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 380 960 0 0 {name=CTC model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 380 930 0 0 {name=l120 lab=tc}
C {lab_pin.sym} 380 990 0 0 {name=l121 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 560 960 0 0 {name=CLD model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 560 930 0 0 {name=l122 lab=ld}
C {lab_pin.sym} 560 990 0 0 {name=l123 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 740 960 0 0 {name=CLH model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 740 930 0 0 {name=l124 lab=lh}
C {lab_pin.sym} 740 990 0 0 {name=l125 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 920 960 0 0 {name=CYP model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 920 930 0 0 {name=l126 lab=yp}
C {lab_pin.sym} 920 990 0 0 {name=l127 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 960 0 0 {name=CZ model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 1100 930 0 0 {name=l128 lab=z}
C {lab_pin.sym} 1100 990 0 0 {name=l129 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 960 0 0 {name=CYB model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 1280 930 0 0 {name=l130 lab=yb}
C {lab_pin.sym} 1280 990 0 0 {name=l131 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1460 960 0 0 {name=CENB model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 1460 930 0 0 {name=l132 lab=enb}
C {lab_pin.sym} 1460 990 0 0 {name=l133 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1640 960 0 0 {name=CPX model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 1640 930 0 0 {name=l134 lab=outpx}
C {lab_pin.sym} 1640 990 0 0 {name=l135 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1820 960 0 0 {name=CNX model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 1820 930 0 0 {name=l136 lab=outnx}
C {lab_pin.sym} 1820 990 0 0 {name=l137 lab=vss}
