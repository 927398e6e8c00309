v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @@vdd @@vss @@en @@a1 @@a2 @@b1 @@b2 @@y @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 40 -60 40 60 {}
L 4 40 60 -40 60 {}
L 4 -40 60 -40 -60 {}
L 4 -60 -40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 -60 40 -40 40 {}
L 4 40 0 60 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -62.5 -42.5 -57.5 -37.5 {name=en dir=in}
B 5 -62.5 -22.5 -57.5 -17.5 {name=a1 dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=a2 dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=b1 dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=b2 dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=y dir=out}
T {en} -35 -46 0 0 0.2 0.2 {}
T {a1} -35 -26 0 0 0.2 0.2 {}
T {a2} -35 -6 0 0 0.2 0.2 {}
T {b1} -35 14 0 0 0.2 0.2 {}
T {b2} -35 34 0 0 0.2 0.2 {}
T {y} 35 -6 0 1 0.2 0.2 {}
T {@symname} -35 -80 0 0 0.2 0.2 {}
T {@name} 5 65 0 0 0.2 0.2 {}
