v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 80 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=in dir=inout}
L 7 -100 0 -80 0 {}
T {in} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=pd dir=in}
L 7 -100 20 -80 20 {}
T {pd} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vb_p dir=in}
L 7 -100 40 -80 40 {}
T {vb_p} -75 34 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vdda dir=inout}
L 7 80 0 100 0 {}
T {vdda} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vssa dir=inout}
L 7 80 20 100 20 {}
T {vssa} 75 14 0 1 0.2 0.2 {}
T {@symname} -60 85 0 0 0.25 0.25 {}
T {@name} -80 -40 0 0 0.2 0.2 {}
