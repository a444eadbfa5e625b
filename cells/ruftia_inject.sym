v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
B 5 77.5 -2.5 82.5 2.5 {name=in dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=connect dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=connect_b dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=step dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdda dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vssa dir=inout}
L 7 80 0 60 0 {}
L 7 -80 -40 -60 -40 {}
L 7 -80 0 -60 0 {}
L 7 -80 40 -60 40 {}
L 7 0 -100 0 -80 {}
L 7 0 100 0 80 {}
T {in} 55 -6 0 1 0.15 0.15 {}
T {connect} -55 -46 0 0 0.15 0.15 {}
T {connect_b} -55 -6 0 0 0.15 0.15 {}
T {step} -55 34 0 0 0.15 0.15 {}
T {vdda} -10 -75 0 0 0.15 0.15 {}
T {vssa} -10 60 0 0 0.15 0.15 {}
T {@symname} -50 -120 0 0 0.2 0.2 {}
T {@name} 20 -120 0 0 0.2 0.2 {}
