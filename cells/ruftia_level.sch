v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPI l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vddd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=a_b}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vddd}
T {input inverter on vddd, pmos twice the nmos width} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MNI l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 lab=a_b}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=a}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 lab=vssa}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=vssa}
T {input inverter on vddd, a few fF on a} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l9 lab=n1}
C {devices/lab_pin.sym} 980 0 0 0 {name=l10 lab=a}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l11 lab=vssa}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l12 lab=vssa}
T {beats MP1 at ss, 0 C, vddd 1.08 V, vdda 3.6 V; still flips at vddd 0.9 V} 1060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=MN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l13 lab=n2}
C {devices/lab_pin.sym} 980 200 0 0 {name=l14 lab=a_b}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l15 lab=vssa}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l16 lab=vssa}
T {same as MN1} 1060 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 0 0 0 {name=MP1 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l17 lab=vdda}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l18 lab=n2}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l19 lab=n1}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l20 lab=vdda}
T {long and narrow, a third of the current of MN1 at that crossing} 2260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 200 0 0 {name=MP2 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 170 0 1 {name=l21 lab=vdda}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l22 lab=n1}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l23 lab=n2}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l24 lab=vdda}
T {same as MP1} 2260 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 400 0 0 {name=MH l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 370 0 1 {name=l25 lab=n2}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l26 lab=n1}
C {devices/lab_pin.sym} 2220 430 0 1 {name=l27 lab=vssa}
C {devices/lab_pin.sym} 2220 400 0 1 {name=l28 lab=vssa}
T {decides the latch while vddd is absent; off once n1 is low, so no static current} 2260 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3400 0 0 0 {name=C1 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3400 -30 0 1 {name=l29 lab=n1}
C {devices/lab_pin.sym} 3400 30 0 1 {name=l30 lab=vdda}
T {5.2 fF, n1 follows a fast vdda ramp} 3460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3400 200 0 0 {name=C2 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3400 170 0 1 {name=l31 lab=n2}
C {devices/lab_pin.sym} 3400 230 0 1 {name=l32 lab=vssa}
T {5.2 fF, n2 stays low on a fast vdda ramp} 3460 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 500 0 0 {name=MPO1 l=0.6u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l33 lab=vdda}
C {devices/lab_pin.sym} 980 500 0 0 {name=l34 lab=n1}
C {devices/lab_pin.sym} 1020 530 0 1 {name=l35 lab=y}
C {devices/lab_pin.sym} 1020 500 0 1 {name=l36 lab=vdda}
T {output driver, about 1 ns edges into 50 fF at tt} 1060 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 700 0 0 {name=MNO1 l=0.6u w=0.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 670 0 1 {name=l37 lab=y}
C {devices/lab_pin.sym} 980 700 0 0 {name=l38 lab=n1}
C {devices/lab_pin.sym} 1020 730 0 1 {name=l39 lab=vssa}
C {devices/lab_pin.sym} 1020 700 0 1 {name=l40 lab=vssa}
T {output driver, rated L for the full supply on its gate} 1060 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 700 0 0 {name=MPO2 l=0.6u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 670 0 1 {name=l41 lab=vdda}
C {devices/lab_pin.sym} 2180 700 0 0 {name=l42 lab=n2}
C {devices/lab_pin.sym} 2220 730 0 1 {name=l43 lab=y_b}
C {devices/lab_pin.sym} 2220 700 0 1 {name=l44 lab=vdda}
T {output driver, about 1 ns edges into 50 fF at tt} 2260 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 900 0 0 {name=MNO2 l=0.6u w=0.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 870 0 1 {name=l45 lab=y_b}
C {devices/lab_pin.sym} 2180 900 0 0 {name=l46 lab=n2}
C {devices/lab_pin.sym} 2220 930 0 1 {name=l47 lab=vssa}
C {devices/lab_pin.sym} 2220 900 0 1 {name=l48 lab=vssa}
T {output driver, rated L for the full supply on its gate} 2260 880 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=a}
C {devices/opin.sym} -400 -280 0 0 {name=p2 lab=y}
C {devices/opin.sym} -400 -260 0 0 {name=p3 lab=y_b}
C {devices/iopin.sym} -400 -240 0 0 {name=p4 lab=vddd}
C {devices/iopin.sym} -400 -220 0 0 {name=p5 lab=vdda}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=vssa}
