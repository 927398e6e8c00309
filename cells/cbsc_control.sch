v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -320 0 0 {name=p3 lab=phi1}
C {ipin.sym} -200 -290 0 0 {name=p4 lab=phi2}
C {ipin.sym} -200 -260 0 0 {name=p5 lab=outp}
C {ipin.sym} -200 -230 0 0 {name=p6 lab=outn}
C {opin.sym} -120 -320 0 0 {name=p7 lab=en1}
C {opin.sym} -120 -290 0 0 {name=p8 lab=en23}
C {opin.sym} -120 -260 0 0 {name=p9 lab=e1u}
C {opin.sym} -120 -230 0 0 {name=p10 lab=e2u}
C {opin.sym} -120 -200 0 0 {name=p11 lab=e1d}
C {opin.sym} -120 -170 0 0 {name=p12 lab=e2d}
C {opin.sym} -120 -140 0 0 {name=p13 lab=s}
C {opin.sym} -120 -110 0 0 {name=p14 lab=late}

T {CLOCKS AND INPUTS} 100 -160 0 0 0.5 0.5 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 0 0 0 {name=xc1b VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 140 0 0 0 {name=l1 lab=phi1}
N 140 0 160 0 {lab=phi1}
N 240 0 280 0 {lab=c1b}
C {lab_pin.sym} 280 0 0 1 {name=l2 lab=c1b}

T {phi2 with its fall delayed
0.4 to 0.8 ns over the corners} 140 200 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 200 160 0 0 {name=xc2x VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_or2_1.sym} 400 140 0 0 {name=xc2d VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 100 160 0 0 {name=l3 lab=phi2}
N 100 160 120 160 {lab=phi2}
N 120 160 160 160 {lab=phi2}
N 120 160 120 120 {lab=phi2}
N 120 120 340 120 {lab=phi2}
N 240 160 340 160 {lab=c2x}
C {lab_wire.sym} 300 160 0 0 {name=l4 lab=c2x}
N 460 140 500 140 {lab=c2d}
C {lab_pin.sym} 500 140 0 1 {name=l5 lab=c2d}

C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 320 0 0 {name=xopb VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 140 320 0 0 {name=l6 lab=outp}
N 140 320 160 320 {lab=outp}
N 240 320 280 320 {lab=opb}
C {lab_pin.sym} 280 320 0 1 {name=l7 lab=opb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 420 0 0 {name=xonb VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 140 420 0 0 {name=l8 lab=outn}
N 140 420 160 420 {lab=outn}
N 240 420 280 420 {lab=onb}
C {lab_pin.sym} 280 420 0 1 {name=l9 lab=onb}

T {REPLICA DELAY} 100 480 0 0 0.5 0.5 {}
C {cbsc_replica.sym} 200 620 0 0 {name=xreplica}
C {sg13g2_stdcells/sg13g2_nor2b_2.sym} 400 640 0 0 {name=xrdy VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 100 620 0 0 {name=l10 lab=phi2}
N 100 620 120 620 {lab=phi2}
N 120 620 140 620 {lab=phi2}
N 120 620 120 740 {lab=phi2}
N 120 740 300 740 {lab=phi2}
N 300 740 300 660 {lab=phi2}
N 300 660 340 660 {lab=phi2}
C {lab_pin.sym} 200 550 0 0 {name=l11 lab=vdd}
N 200 550 200 570 {lab=vdd}
C {lab_pin.sym} 200 690 0 0 {name=l12 lab=vss}
N 200 670 200 690 {lab=vss}
N 260 620 340 620 {lab=rcb}
C {lab_wire.sym} 300 620 0 0 {name=l13 lab=rcb}
N 460 640 500 640 {lab=rdy}
C {lab_pin.sym} 500 640 0 1 {name=l14 lab=rdy}
T {rdy is phi2 held back
by the replica delay} 340 680 0 0 0.2 0.2 {}

T {DIRECTION LATCHES} 700 -160 0 0 0.5 0.5 {}
T {Set only while outp and outn are complementary} 700 -120 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand4_1.sym} 800 0 0 0 {name=xsub VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 720 -60 0 0 {name=l15 lab=rdy}
N 720 -60 740 -60 {lab=rdy}
C {lab_pin.sym} 720 -20 0 0 {name=l16 lab=outn}
N 720 -20 740 -20 {lab=outn}
C {lab_pin.sym} 720 20 0 0 {name=l17 lab=opb}
N 720 20 740 20 {lab=opb}
C {lab_pin.sym} 720 60 0 0 {name=l18 lab=dnb}
N 720 60 740 60 {lab=dnb}
N 860 0 980 0 {lab=sub}
C {lab_wire.sym} 920 0 0 0 {name=l19 lab=sub}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 1040 20 0 0 {name=xup VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 1040 160 0 0 {name=xupb VDD=vdd VSS=vss prefix=sg13g2_ }
N 1100 20 1120 20 {lab=up}
N 1120 20 1180 20 {lab=up}
C {lab_pin.sym} 1180 20 0 1 {name=l20 lab=up}
N 1120 20 1120 80 {lab=up}
N 1120 80 960 80 {lab=up}
N 960 80 960 140 {lab=up}
N 960 140 980 140 {lab=up}
N 1100 160 1140 160 {lab=upb}
N 1140 160 1180 160 {lab=upb}
C {lab_pin.sym} 1180 160 0 1 {name=l21 lab=upb}
N 1140 160 1140 60 {lab=upb}
N 1140 60 940 60 {lab=upb}
N 940 60 940 40 {lab=upb}
N 940 40 980 40 {lab=upb}
C {lab_pin.sym} 960 180 0 0 {name=l22 lab=c1b}
N 960 180 980 180 {lab=c1b}

C {sg13g2_stdcells/sg13g2_nand4_1.sym} 800 360 0 0 {name=xsdb VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 720 300 0 0 {name=l23 lab=rdy}
N 720 300 740 300 {lab=rdy}
C {lab_pin.sym} 720 340 0 0 {name=l24 lab=outp}
N 720 340 740 340 {lab=outp}
C {lab_pin.sym} 720 380 0 0 {name=l25 lab=onb}
N 720 380 740 380 {lab=onb}
C {lab_pin.sym} 720 420 0 0 {name=l26 lab=upb}
N 720 420 740 420 {lab=upb}
N 860 360 980 360 {lab=sdb}
C {lab_wire.sym} 920 360 0 0 {name=l27 lab=sdb}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 1040 380 0 0 {name=xdn VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 1040 520 0 0 {name=xdnb VDD=vdd VSS=vss prefix=sg13g2_ }
N 1100 380 1120 380 {lab=dn}
N 1120 380 1180 380 {lab=dn}
C {lab_pin.sym} 1180 380 0 1 {name=l28 lab=dn}
N 1120 380 1120 440 {lab=dn}
N 1120 440 960 440 {lab=dn}
N 960 440 960 500 {lab=dn}
N 960 500 980 500 {lab=dn}
N 1100 520 1140 520 {lab=dnb}
N 1140 520 1180 520 {lab=dnb}
C {lab_pin.sym} 1180 520 0 1 {name=l29 lab=dnb}
N 1140 520 1140 420 {lab=dnb}
N 1140 420 940 420 {lab=dnb}
N 940 420 940 400 {lab=dnb}
N 940 400 980 400 {lab=dnb}
C {lab_pin.sym} 960 540 0 0 {name=l30 lab=c1b}
N 960 540 980 540 {lab=c1b}

T {COARSE CROSSING} 1300 -160 0 0 0.5 0.5 {}
T {outp alone, without onb, ends an up ramp one
inverter delay earlier. The comparator has both
outputs high for that delay at an up crossing,
and only then.} 1480 -120 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 1400 20 0 0 {name=xcrb VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1300 -40 0 0 {name=l31 lab=outp}
N 1300 -40 1320 -40 {lab=outp}
C {lab_pin.sym} 1300 0 0 0 {name=l32 lab=up}
N 1300 0 1320 0 {lab=up}
C {lab_pin.sym} 1300 40 0 0 {name=l33 lab=dn}
N 1300 40 1320 40 {lab=dn}
C {lab_pin.sym} 1300 80 0 0 {name=l34 lab=outn}
N 1300 80 1320 80 {lab=outn}
N 1480 20 1560 20 {lab=crb}
C {lab_wire.sym} 1520 20 0 0 {name=l35 lab=crb}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 1620 40 0 0 {name=xcc VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 1620 180 0 0 {name=xccb VDD=vdd VSS=vss prefix=sg13g2_ }
N 1680 40 1700 40 {lab=cc}
N 1700 40 1760 40 {lab=cc}
C {lab_pin.sym} 1760 40 0 1 {name=l36 lab=cc}
N 1700 40 1700 100 {lab=cc}
N 1700 100 1540 100 {lab=cc}
N 1540 100 1540 160 {lab=cc}
N 1540 160 1560 160 {lab=cc}
N 1680 180 1720 180 {lab=ccb}
N 1720 180 1760 180 {lab=ccb}
C {lab_pin.sym} 1760 180 0 1 {name=l37 lab=ccb}
N 1720 180 1720 80 {lab=ccb}
N 1720 80 1520 80 {lab=ccb}
N 1520 80 1520 60 {lab=ccb}
N 1520 60 1560 60 {lab=ccb}
C {lab_pin.sym} 1540 200 0 0 {name=l38 lab=c1b}
N 1540 200 1560 200 {lab=c1b}

T {FINE CROSSING AND LATE} 1300 280 0 0 0.5 0.5 {}
C {cbsc_finegate.sym} 1400 440 0 0 {name=xsfb}
C {lab_pin.sym} 1400 340 0 0 {name=l39 lab=vdd}
N 1400 340 1400 360 {lab=vdd}
C {lab_pin.sym} 1400 540 0 0 {name=l40 lab=vss}
N 1400 520 1400 540 {lab=vss}
C {lab_pin.sym} 1320 400 0 0 {name=l41 lab=cc}
N 1320 400 1340 400 {lab=cc}
C {lab_pin.sym} 1320 420 0 0 {name=l42 lab=outn}
N 1320 420 1340 420 {lab=outn}
C {lab_pin.sym} 1320 440 0 0 {name=l43 lab=up}
N 1320 440 1340 440 {lab=up}
C {lab_pin.sym} 1320 460 0 0 {name=l44 lab=outp}
N 1320 460 1340 460 {lab=outp}
C {lab_pin.sym} 1320 480 0 0 {name=l45 lab=dn}
N 1320 480 1340 480 {lab=dn}
C {sg13g2_stdcells/sg13g2_nand2b_1.sym} 1580 460 0 0 {name=xfsetb VDD=vdd VSS=vss prefix=sg13g2_ }
N 1460 440 1520 440 {lab=sfb}
C {lab_wire.sym} 1500 440 0 0 {name=l46 lab=sfb}
C {lab_pin.sym} 1500 480 0 0 {name=l47 lab=phi2}
N 1500 480 1520 480 {lab=phi2}
N 1640 460 1740 460 {lab=fsetb}
C {lab_wire.sym} 1700 460 0 0 {name=l48 lab=fsetb}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1800 480 0 0 {name=xff VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1800 620 0 0 {name=xffb VDD=vdd VSS=vss prefix=sg13g2_ }
N 1860 480 1880 480 {lab=ff}
N 1880 480 2000 480 {lab=ff}
C {lab_wire.sym} 1960 480 0 0 {name=l49 lab=ff}
N 1880 480 1880 540 {lab=ff}
N 1880 540 1720 540 {lab=ff}
N 1720 540 1720 600 {lab=ff}
N 1720 600 1740 600 {lab=ff}
N 1860 620 1900 620 {lab=ffb}
N 1900 620 1940 620 {lab=ffb}
C {lab_pin.sym} 1940 620 0 1 {name=l50 lab=ffb}
N 1900 620 1900 520 {lab=ffb}
N 1900 520 1700 520 {lab=ffb}
N 1700 520 1700 500 {lab=ffb}
N 1700 500 1740 500 {lab=ffb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2040 480 0 0 {name=xlate VDD=vdd VSS=vss prefix=sg13g2_ }
N 2080 480 2120 480 {lab=late}
C {lab_pin.sym} 2120 480 0 1 {name=l51 lab=late}

C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1380 660 0 0 {name=xdir VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1300 640 0 0 {name=l52 lab=upb}
N 1300 640 1320 640 {lab=upb}
C {lab_pin.sym} 1300 680 0 0 {name=l53 lab=dnb}
N 1300 680 1320 680 {lab=dnb}
N 1440 660 1520 660 {lab=dir}
C {lab_wire.sym} 1480 660 0 0 {name=l54 lab=dir}
C {sg13g2_stdcells/sg13g2_nand2b_1.sym} 1580 680 0 0 {name=xfclb VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1500 700 0 0 {name=l55 lab=phi2}
N 1500 700 1520 700 {lab=phi2}
N 1640 680 1680 680 {lab=fclb}
N 1680 680 1680 640 {lab=fclb}
N 1680 640 1740 640 {lab=fclb}
C {lab_wire.sym} 1660 680 0 0 {name=l56 lab=fclb}
T {Cleared at phi2 rise until a direction is stored
and held through phi1, so late is valid from
phi2's fall to the next phi2 rise} 1760 700 0 0 0.2 0.2 {}

T {S AND E OUTPUTS} 2200 -160 0 0 0.5 0.5 {}
C {sg13g2_stdcells/sg13g2_nand4_1.sym} 2300 20 0 0 {name=xsb VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2220 -40 0 0 {name=l57 lab=sfb}
N 2220 -40 2240 -40 {lab=sfb}
C {lab_pin.sym} 2220 0 0 0 {name=l58 lab=dir}
N 2220 0 2240 0 {lab=dir}
C {lab_pin.sym} 2220 40 0 0 {name=l59 lab=ffb}
N 2220 40 2240 40 {lab=ffb}
C {lab_pin.sym} 2220 80 0 0 {name=l60 lab=c2d}
N 2220 80 2240 80 {lab=c2d}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2440 20 0 0 {name=xs VDD=vdd VSS=vss prefix=sg13g2_ }
N 2360 20 2400 20 {lab=sb}
C {lab_wire.sym} 2380 20 0 0 {name=l61 lab=sb}
N 2480 20 2520 20 {lab=s}
C {lab_pin.sym} 2520 20 0 1 {name=l62 lab=s}

T {E2 from the latch complements,
low while phi1 clears the latches} 2360 380 0 0 0.2 0.2 {}
T {x2 for the wire out to the sources} 2360 620 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 2300 200 0 0 {name=xe1u VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2220 180 0 0 {name=l63 lab=cc}
N 2220 180 2240 180 {lab=cc}
C {lab_pin.sym} 2220 220 0 0 {name=l64 lab=upb}
N 2220 220 2240 220 {lab=upb}
N 2360 200 2400 200 {lab=e1u}
C {lab_pin.sym} 2400 200 0 1 {name=l65 lab=e1u}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 2300 300 0 0 {name=xe1d VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2220 280 0 0 {name=l66 lab=cc}
N 2220 280 2240 280 {lab=cc}
C {lab_pin.sym} 2220 320 0 0 {name=l67 lab=dnb}
N 2220 320 2240 320 {lab=dnb}
N 2360 300 2400 300 {lab=e1d}
C {lab_pin.sym} 2400 300 0 1 {name=l68 lab=e1d}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 2300 460 0 0 {name=xe2d VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2220 440 0 0 {name=l69 lab=upb}
N 2220 440 2240 440 {lab=upb}
C {lab_pin.sym} 2220 480 0 0 {name=l70 lab=ccb}
N 2220 480 2240 480 {lab=ccb}
N 2360 460 2400 460 {lab=e2d}
C {lab_pin.sym} 2400 460 0 1 {name=l71 lab=e2d}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 2300 560 0 0 {name=xe2u VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2220 540 0 0 {name=l72 lab=dnb}
N 2220 540 2240 540 {lab=dnb}
C {lab_pin.sym} 2220 580 0 0 {name=l73 lab=ccb}
N 2220 580 2240 580 {lab=ccb}
N 2360 560 2400 560 {lab=e2u}
C {lab_pin.sym} 2400 560 0 1 {name=l74 lab=e2u}

T {COMPARATOR ENABLES} 700 780 0 0 0.5 0.5 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 800 860 0 0 {name=xar VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 800 1000 0 0 {name=xarb VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 720 840 0 0 {name=l75 lab=rdy}
N 720 840 740 840 {lab=rdy}
C {lab_pin.sym} 720 980 0 0 {name=l76 lab=phi1}
N 720 980 740 980 {lab=phi1}
N 860 860 880 860 {lab=ar}
N 880 860 980 860 {lab=ar}
C {lab_wire.sym} 940 860 0 0 {name=l77 lab=ar}
N 880 860 880 1060 {lab=ar}
N 880 1060 720 1060 {lab=ar}
N 720 1060 720 1020 {lab=ar}
N 720 1020 740 1020 {lab=ar}
N 860 1000 900 1000 {lab=arb}
C {lab_wire.sym} 920 1000 0 0 {name=l78 lab=arb}
N 900 1000 940 1000 {lab=arb}
N 900 1000 900 920 {lab=arb}
N 900 920 720 920 {lab=arb}
N 720 920 720 880 {lab=arb}
N 720 880 740 880 {lab=arb}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1040 880 0 0 {name=xenx VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 960 900 0 0 {name=l79 lab=c2d}
N 960 900 980 900 {lab=c2d}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1220 900 0 0 {name=xen1 VDD=vdd VSS=vss prefix=sg13g2_ }
N 1100 880 1160 880 {lab=enx}
C {lab_wire.sym} 1130 880 0 0 {name=l80 lab=enx}
C {lab_pin.sym} 1140 920 0 0 {name=l81 lab=phi1}
N 1140 920 1160 920 {lab=phi1}
N 1280 900 1320 900 {lab=en1}
C {lab_pin.sym} 1320 900 0 1 {name=l82 lab=en1}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 1060 1060 0 0 {name=xeny VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 960 1020 0 0 {name=l83 lab=ffb}
N 960 1020 980 1020 {lab=ffb}
C {lab_pin.sym} 960 1060 0 0 {name=l84 lab=c2d}
N 960 1060 980 1060 {lab=c2d}
C {lab_pin.sym} 960 1100 0 0 {name=l85 lab=ar}
N 960 1100 980 1100 {lab=ar}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 1220 1080 0 0 {name=xen23 VDD=vdd VSS=vss prefix=sg13g2_ }
N 1140 1060 1160 1060 {lab=eny}
C {lab_wire.sym} 1150 1060 0 0 {name=l86 lab=eny}
C {lab_pin.sym} 1140 1100 0 0 {name=l87 lab=phi1}
N 1140 1100 1160 1100 {lab=phi1}
N 1280 1080 1320 1080 {lab=en23}
C {lab_pin.sym} 1320 1080 0 1 {name=l88 lab=en23}
T {Double width for the four
4 um switch gates on en23} 1160 1130 0 0 0.2 0.2 {}

T {WIRE ESTIMATES} 2800 -160 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cpara.sym} 2840 -60 0 0 {name=C1 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 2840 -90 0 0 {name=l104 lab=phi1}
C {lab_pin.sym} 2840 -30 0 0 {name=l105 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2920 -60 0 0 {name=C2 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 2920 -90 0 0 {name=l106 lab=phi2}
C {lab_pin.sym} 2920 -30 0 0 {name=l107 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3000 -60 0 0 {name=C3 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 3000 -90 0 0 {name=l108 lab=c1b}
C {lab_pin.sym} 3000 -30 0 0 {name=l109 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3080 -60 0 0 {name=C4 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 3080 -90 0 0 {name=l110 lab=c2x}
C {lab_pin.sym} 3080 -30 0 0 {name=l111 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3160 -60 0 0 {name=C5 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 3160 -90 0 0 {name=l112 lab=c2d}
C {lab_pin.sym} 3160 -30 0 0 {name=l113 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3240 -60 0 0 {name=C6 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 3240 -90 0 0 {name=l114 lab=opb}
C {lab_pin.sym} 3240 -30 0 0 {name=l115 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3320 -60 0 0 {name=C7 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 3320 -90 0 0 {name=l116 lab=onb}
C {lab_pin.sym} 3320 -30 0 0 {name=l117 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3400 -60 0 0 {name=C8 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 3400 -90 0 0 {name=l118 lab=rcb}
C {lab_pin.sym} 3400 -30 0 0 {name=l119 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3480 -60 0 0 {name=C9 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 3480 -90 0 0 {name=l120 lab=rdy}
C {lab_pin.sym} 3480 -30 0 0 {name=l121 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3560 -60 0 0 {name=C10 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 3560 -90 0 0 {name=l122 lab=sub}
C {lab_pin.sym} 3560 -30 0 0 {name=l123 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2840 100 0 0 {name=C11 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 2840 70 0 0 {name=l124 lab=sdb}
C {lab_pin.sym} 2840 130 0 0 {name=l125 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2920 100 0 0 {name=C12 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 2920 70 0 0 {name=l126 lab=up}
C {lab_pin.sym} 2920 130 0 0 {name=l127 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3000 100 0 0 {name=C13 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 3000 70 0 0 {name=l128 lab=upb}
C {lab_pin.sym} 3000 130 0 0 {name=l129 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3080 100 0 0 {name=C14 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 3080 70 0 0 {name=l130 lab=dn}
C {lab_pin.sym} 3080 130 0 0 {name=l131 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3160 100 0 0 {name=C15 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 3160 70 0 0 {name=l132 lab=dnb}
C {lab_pin.sym} 3160 130 0 0 {name=l133 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3240 100 0 0 {name=C16 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 3240 70 0 0 {name=l134 lab=crb}
C {lab_pin.sym} 3240 130 0 0 {name=l135 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3320 100 0 0 {name=C17 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 3320 70 0 0 {name=l136 lab=cc}
C {lab_pin.sym} 3320 130 0 0 {name=l137 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3400 100 0 0 {name=C18 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 3400 70 0 0 {name=l138 lab=ccb}
C {lab_pin.sym} 3400 130 0 0 {name=l139 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3480 100 0 0 {name=C19 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 3480 70 0 0 {name=l140 lab=sfb}
C {lab_pin.sym} 3480 130 0 0 {name=l141 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3560 100 0 0 {name=C20 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 3560 70 0 0 {name=l142 lab=fsetb}
C {lab_pin.sym} 3560 130 0 0 {name=l143 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2840 260 0 0 {name=C21 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 2840 230 0 0 {name=l144 lab=ff}
C {lab_pin.sym} 2840 290 0 0 {name=l145 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2920 260 0 0 {name=C22 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 2920 230 0 0 {name=l146 lab=ffb}
C {lab_pin.sym} 2920 290 0 0 {name=l147 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3000 260 0 0 {name=C23 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 3000 230 0 0 {name=l148 lab=dir}
C {lab_pin.sym} 3000 290 0 0 {name=l149 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3080 260 0 0 {name=C24 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 3080 230 0 0 {name=l150 lab=fclb}
C {lab_pin.sym} 3080 290 0 0 {name=l151 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3160 260 0 0 {name=C25 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 3160 230 0 0 {name=l152 lab=sb}
C {lab_pin.sym} 3160 290 0 0 {name=l153 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3240 260 0 0 {name=C26 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 3240 230 0 0 {name=l154 lab=ar}
C {lab_pin.sym} 3240 290 0 0 {name=l155 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3320 260 0 0 {name=C27 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 3320 230 0 0 {name=l156 lab=arb}
C {lab_pin.sym} 3320 290 0 0 {name=l157 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3400 260 0 0 {name=C28 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 3400 230 0 0 {name=l158 lab=enx}
C {lab_pin.sym} 3400 290 0 0 {name=l159 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3480 260 0 0 {name=C29 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 3480 230 0 0 {name=l160 lab=eny}
C {lab_pin.sym} 3480 290 0 0 {name=l161 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2840 420 0 0 {name=C30 model=cparasitic spiceprefix=X C=4f}
C {lab_pin.sym} 2840 390 0 0 {name=l162 lab=s}
C {lab_pin.sym} 2840 450 0 0 {name=l163 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2920 420 0 0 {name=C31 model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 2920 390 0 0 {name=l164 lab=e1u}
C {lab_pin.sym} 2920 450 0 0 {name=l165 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3000 420 0 0 {name=C32 model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 3000 390 0 0 {name=l166 lab=e2u}
C {lab_pin.sym} 3000 450 0 0 {name=l167 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3080 420 0 0 {name=C33 model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 3080 390 0 0 {name=l168 lab=e1d}
C {lab_pin.sym} 3080 450 0 0 {name=l169 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3160 420 0 0 {name=C34 model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 3160 390 0 0 {name=l170 lab=e2d}
C {lab_pin.sym} 3160 450 0 0 {name=l171 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3240 420 0 0 {name=C35 model=cparasitic spiceprefix=X C=4f}
C {lab_pin.sym} 3240 390 0 0 {name=l172 lab=en1}
C {lab_pin.sym} 3240 450 0 0 {name=l173 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3320 420 0 0 {name=C36 model=cparasitic spiceprefix=X C=4f}
C {lab_pin.sym} 3320 390 0 0 {name=l174 lab=en23}
C {lab_pin.sym} 3320 450 0 0 {name=l175 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3400 420 0 0 {name=C37 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 3400 390 0 0 {name=l176 lab=late}
C {lab_pin.sym} 3400 450 0 0 {name=l177 lab=vss}
