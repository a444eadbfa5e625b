v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=a dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=y dir=out}
B 5 77.5 17.5 82.5 22.5 {name=y_b dir=out}
B 5 -22.5 -82.5 -17.5 -77.5 {name=vddd dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=vdda dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vssa dir=inout}
L 7 -80 0 -60 0 {}
L 7 80 -20 60 -20 {}
L 7 80 20 60 20 {}
L 7 -20 -80 -20 -60 {}
L 7 20 -80 20 -60 {}
L 7 0 80 0 60 {}
T {a} -55 -6 0 0 0.15 0.15 {}
T {y} 55 -26 0 1 0.15 0.15 {}
T {y_b} 55 14 0 1 0.15 0.15 {}
T {vddd} -30 -55 0 0 0.15 0.15 {}
T {vdda} 10 -55 0 0 0.15 0.15 {}
T {vssa} -10 40 0 0 0.15 0.15 {}
T {@symname} -50 -100 0 0 0.2 0.2 {}
T {@name} 20 -100 0 0 0.2 0.2 {}
