v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 -100 60 100 60 {}
L 4 -100 -60 -100 60 {}
L 4 100 -60 100 60 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=fo dir=inout}
B 5 117.5 -22.5 122.5 -17.5 {name=out dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=tbus dir=inout}
B 5 -62.5 77.5 -57.5 82.5 {name=oe dir=in}
B 5 -22.5 77.5 -17.5 82.5 {name=oe_b dir=in}
B 5 17.5 77.5 22.5 82.5 {name=te dir=in}
B 5 57.5 77.5 62.5 82.5 {name=te_b dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdda dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=vssa dir=inout}
L 7 -120 -20 -100 -20 {}
L 7 120 -20 100 -20 {}
L 7 120 20 100 20 {}
L 7 -60 80 -60 60 {}
L 7 -20 80 -20 60 {}
L 7 20 80 20 60 {}
L 7 60 80 60 60 {}
L 7 0 -80 0 -60 {}
L 7 -120 20 -100 20 {}
T {fo} -95 -26 0 0 0.15 0.15 {}
T {out} 95 -26 0 1 0.15 0.15 {}
T {tbus} 95 14 0 1 0.15 0.15 {}
T {oe} -70 40 0 0 0.15 0.15 {}
T {oe_b} -30 40 0 0 0.15 0.15 {}
T {te} 10 40 0 0 0.15 0.15 {}
T {te_b} 50 40 0 0 0.15 0.15 {}
T {vdda} -10 -55 0 0 0.15 0.15 {}
T {vssa} -95 14 0 0 0.15 0.15 {}
T {@symname} -90 -100 0 0 0.2 0.2 {}
T {@name} 60 -100 0 0 0.2 0.2 {}
