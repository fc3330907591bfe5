v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 -20 -80 -20 -60 {}
L 4 20 -80 20 -60 {}
L 4 -20 60 -20 80 {}
L 4 20 60 20 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=A dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=B dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=C dir=in}
B 5 -22.5 77.5 -17.5 82.5 {name=VGND dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=VNB dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=VPB dir=inout}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VPWR dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=X dir=out}
T {A} -55 -45 0 0 0.2 0.2 {}
T {B} -55 -25 0 0 0.2 0.2 {}
T {C} -55 15 0 0 0.2 0.2 {}
T {X} 40 -5 0 0 0.2 0.2 {}
T {VPWR} -30 -55 0 0 0.15 0.15 {}
T {VPB} 10 -55 0 0 0.15 0.15 {}
T {VGND} -30 45 0 0 0.15 0.15 {}
T {VNB} 10 45 0 0 0.15 0.15 {}
T {@symname} -50 -5 0 0 0.2 0.2 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
