v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FINE END GATE} 0 -200 0 0 0.5 0.5 {}
T {y = !(en & (a1 & a2 | b1 & b2)) in one stage} 0 -150 0 0 0.25 0.25 {}
T {a1 and b1 take the comparator outputs,
so they sit next to y and the stack below
is already discharged when they switch} 560 280 0 0 0.2 0.2 {}
C {iopin.sym} 20 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} 20 -70 0 0 {name=p2 lab=vss}
C {ipin.sym} 20 -10 0 0 {name=p3 lab=en}
C {ipin.sym} 20 20 0 0 {name=p4 lab=a1}
C {ipin.sym} 20 50 0 0 {name=p5 lab=a2}
C {ipin.sym} 20 80 0 0 {name=p6 lab=b1}
C {ipin.sym} 20 110 0 0 {name=p7 lab=b2}
C {opin.sym} 760 180 0 0 {name=p8 lab=y}
T {PULL-UP} 200 -90 0 0 0.3 0.3 {}
T {1.2 um for a stack of two} 380 -84 0 0 0.2 0.2 {}
N 320 -60 480 -60 {lab=vdd}
N 480 -60 640 -60 {lab=vdd}
C {lab_pin.sym} 320 -60 0 0 {name=l1 lab=vdd}
N 320 -60 320 -30 {lab=vdd}
N 480 -60 480 -30 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M6 model=sg13_lv_pmos spiceprefix=X l=0.13u w=1.2u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 0 0 0 {name=M7 model=sg13_lv_pmos spiceprefix=X l=0.13u w=1.2u ng=1 m=1}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=a1}
C {lab_pin.sym} 440 0 0 0 {name=l3 lab=a2}
N 320 0 350 0 {lab=vdd}
C {lab_pin.sym} 350 0 0 1 {name=l4 lab=vdd}
N 480 0 510 0 {lab=vdd}
C {lab_pin.sym} 510 0 0 1 {name=l5 lab=vdd}
N 320 30 320 60 {lab=p1}
N 480 30 480 60 {lab=p1}
N 320 60 480 60 {lab=p1}
C {lab_wire.sym} 420 60 0 0 {name=l6 lab=p1}
N 320 60 320 90 {lab=p1}
N 480 60 480 90 {lab=p1}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 120 0 0 {name=M8 model=sg13_lv_pmos spiceprefix=X l=0.13u w=1.2u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 120 0 0 {name=M9 model=sg13_lv_pmos spiceprefix=X l=0.13u w=1.2u ng=1 m=1}
C {lab_pin.sym} 280 120 0 0 {name=l7 lab=b1}
C {lab_pin.sym} 440 120 0 0 {name=l8 lab=b2}
N 320 120 350 120 {lab=vdd}
C {lab_pin.sym} 350 120 0 1 {name=l9 lab=vdd}
N 480 120 510 120 {lab=vdd}
C {lab_pin.sym} 510 120 0 1 {name=l10 lab=vdd}
N 640 -60 640 90 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 120 0 0 {name=M10 model=sg13_lv_pmos spiceprefix=X l=0.13u w=0.6u ng=1 m=1}
C {lab_pin.sym} 600 120 0 0 {name=l11 lab=en}
N 640 120 670 120 {lab=vdd}
C {lab_pin.sym} 670 120 0 1 {name=l12 lab=vdd}
N 320 150 320 180 {lab=y}
N 480 150 480 180 {lab=y}
N 640 150 640 180 {lab=y}
N 320 180 400 180 {lab=y}
N 400 180 480 180 {lab=y}
N 480 180 640 180 {lab=y}
N 640 180 760 180 {lab=y}
N 400 180 400 240 {lab=y}
T {PULL-DOWN} 200 250 0 0 0.3 0.3 {}
T {1 um for a stack of three} 380 256 0 0 0.2 0.2 {}
N 320 240 400 240 {lab=y}
N 400 240 480 240 {lab=y}
N 320 240 320 270 {lab=y}
N 480 240 480 270 {lab=y}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 300 0 0 {name=M3 model=sg13_lv_nmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {lab_pin.sym} 280 300 0 0 {name=l13 lab=a1}
C {lab_pin.sym} 440 300 0 0 {name=l14 lab=b1}
N 320 300 350 300 {lab=vss}
C {lab_pin.sym} 350 300 0 1 {name=l15 lab=vss}
N 480 300 510 300 {lab=vss}
C {lab_pin.sym} 510 300 0 1 {name=l16 lab=vss}
N 320 330 320 350 {lab=na}
C {lab_wire.sym} 320 340 0 0 {name=l24 lab=na}
N 480 330 480 350 {lab=nb}
C {lab_wire.sym} 480 340 0 0 {name=l25 lab=nb}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 380 0 0 {name=M2 model=sg13_lv_nmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 380 0 0 {name=M4 model=sg13_lv_nmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {lab_pin.sym} 280 380 0 0 {name=l17 lab=a2}
C {lab_pin.sym} 440 380 0 0 {name=l18 lab=b2}
N 320 380 350 380 {lab=vss}
C {lab_pin.sym} 350 380 0 1 {name=l19 lab=vss}
N 480 380 510 380 {lab=vss}
C {lab_pin.sym} 510 380 0 1 {name=l20 lab=vss}
N 320 410 320 440 {lab=n2}
N 480 410 480 440 {lab=n2}
N 320 440 400 440 {lab=n2}
N 400 440 480 440 {lab=n2}
N 400 440 400 460 {lab=n2}
C {lab_wire.sym} 360 440 0 0 {name=l26 lab=n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 490 0 0 {name=M5 model=sg13_lv_nmos spiceprefix=X l=0.13u w=1u ng=1 m=1}
C {lab_pin.sym} 360 490 0 0 {name=l21 lab=en}
N 400 490 430 490 {lab=vss}
C {lab_pin.sym} 430 490 0 1 {name=l22 lab=vss}
N 400 520 400 550 {lab=vss}
C {lab_pin.sym} 400 550 0 0 {name=l23 lab=vss}
