v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REPLICA DELAY} 0 -160 0 0 0.5 0.5 {}
T {WIRE ESTIMATES} 480 -160 0 0 0.5 0.5 {}
T {18 kOhm with 0.2 pF waits about four
S2 and S8 time constants at slow} 0 260 0 0 0.2 0.2 {}
T {Slow-edge receiver, long channel
limits crowbar current} 360 -30 0 0 0.2 0.2 {}
C {iopin.sym} 20 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} 20 -70 0 0 {name=p2 lab=vss}
C {ipin.sym} 20 0 0 0 {name=p3 lab=in}
C {opin.sym} 460 120 0 0 {name=p4 lab=out}
N 20 0 100 0 {lab=in}
N 100 0 100 30 {lab=in}
C {sg13g2_pr/rppd.sym} 100 60 0 0 {name=R1 model=rppd spiceprefix=X w=0.5u l=35u b=0 m=1 body=vss}
N 100 90 100 120 {lab=rc}
N 100 120 180 120 {lab=rc}
N 180 120 280 120 {lab=rc}
N 180 120 180 150 {lab=rc}
C {sg13g2_pr/cap_cmim.sym} 180 180 0 0 {name=C1 model=cap_cmim spiceprefix=X w=11.5u l=11.5u m=1}
C {lab_pin.sym} 180 210 0 0 {name=l1 lab=vss}
C {lab_wire.sym} 140 120 0 0 {name=l2 lab=rc}
N 280 60 280 120 {lab=rc}
N 280 120 280 180 {lab=rc}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 60 0 0 {name=M2 model=sg13_lv_pmos spiceprefix=X l=0.5u w=0.6u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 180 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X l=0.5u w=0.3u ng=1 m=1}
N 320 0 320 30 {lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l3 lab=vdd}
N 320 60 350 60 {lab=vdd}
C {lab_pin.sym} 350 60 0 1 {name=l4 lab=vdd}
N 320 90 320 120 {lab=out}
N 320 120 320 150 {lab=out}
N 320 120 460 120 {lab=out}
N 320 180 350 180 {lab=vss}
C {lab_pin.sym} 350 180 0 1 {name=l5 lab=vss}
N 320 210 320 240 {lab=vss}
C {lab_pin.sym} 320 240 0 0 {name=l6 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 -60 0 0 {name=C2 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 520 -90 0 0 {name=l7 lab=rc}
C {lab_pin.sym} 520 -30 0 0 {name=l8 lab=vss}
