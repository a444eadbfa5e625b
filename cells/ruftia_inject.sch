v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CINJ model=cap_cmim w=1.77e-6 l=1.78e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=top}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=bot}
T {1.77 x 1.78 um: 4.73 fF area plus 0.28 fF sidewall, 5.01 fF at typical; 1.775 um is off the grid of the generator} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MS l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l3 lab=in}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l4 lab=connect}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l5 lab=top}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l6 lab=vssa}
T {series switch, small for little capacitance and leakage on in} 1260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 250 0 0 {name=MT1 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l7 lab=top}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l8 lab=connect_b}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l9 lab=tie}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l10 lab=vssa}
T {tie switch, rated L for the full supply on its gate} 1260 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 500 0 0 {name=MT2 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l11 lab=tie}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l12 lab=connect_n}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l13 lab=vssa}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l14 lab=vssa}
T {tie closes only once connect_n is high, after MS has opened, so in never sees vssa} 1260 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=MPC l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l15 lab=vdda}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l16 lab=connect}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l17 lab=connect_n}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l18 lab=vdda}
T {weak pull-up puts the switching point near 0.85 V, well below where MS opens} 2460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 250 0 0 {name=MNC l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 220 0 1 {name=l19 lab=connect_n}
C {devices/lab_pin.sym} 2380 250 0 0 {name=l20 lab=connect}
C {devices/lab_pin.sym} 2420 280 0 1 {name=l21 lab=vssa}
C {devices/lab_pin.sym} 2420 250 0 1 {name=l22 lab=vssa}
T {skewed inverter for connect_n} 2460 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MPA1 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l23 lab=vdda}
C {devices/lab_pin.sym} -20 800 0 0 {name=l24 lab=step}
C {devices/lab_pin.sym} 20 830 0 1 {name=l25 lab=step_n}
C {devices/lab_pin.sym} 20 800 0 1 {name=l26 lab=vdda}
T {nand of step and connect, small at rated L} 60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 800 0 0 {name=MPA2 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l27 lab=vdda}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l28 lab=connect}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l29 lab=step_n}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l30 lab=vdda}
T {nand of step and connect, small at rated L} 1260 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1050 0 0 {name=MNA1 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1020 0 1 {name=l31 lab=step_n}
C {devices/lab_pin.sym} -20 1050 0 0 {name=l32 lab=step}
C {devices/lab_pin.sym} 20 1080 0 1 {name=l33 lab=stack}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l34 lab=vssa}
T {nand of step and connect, small at rated L} 60 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1050 0 0 {name=MNA2 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1020 0 1 {name=l35 lab=stack}
C {devices/lab_pin.sym} 1180 1050 0 0 {name=l36 lab=connect}
C {devices/lab_pin.sym} 1220 1080 0 1 {name=l37 lab=vssa}
C {devices/lab_pin.sym} 1220 1050 0 1 {name=l38 lab=vssa}
T {nand of step and connect, small at rated L} 1260 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 800 0 0 {name=MPD l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 770 0 1 {name=l39 lab=vdda}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l40 lab=step_n}
C {devices/lab_pin.sym} 2420 830 0 1 {name=l41 lab=bot}
C {devices/lab_pin.sym} 2420 800 0 1 {name=l42 lab=vdda}
T {1.6 to 3.3 ns rising edge on bot over the corners} 2460 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1050 0 0 {name=MND l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1020 0 1 {name=l43 lab=bot}
C {devices/lab_pin.sym} 2380 1050 0 0 {name=l44 lab=step_n}
C {devices/lab_pin.sym} 2420 1080 0 1 {name=l45 lab=vssa}
C {devices/lab_pin.sym} 2420 1050 0 1 {name=l46 lab=vssa}
T {weak, 6 to 12 ns return edge, so the tie holds top within 25 mV of vssa} 2460 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 800 0 0 {name=CB model=cap_cmim w=5.75e-6 l=5.75e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 770 0 1 {name=l47 lab=bot}
C {devices/lab_pin.sym} 3600 830 0 1 {name=l48 lab=vssa}
T {50 fF keeps bot stiff against the driver's own gate charge while top floats} 3660 780 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -400 -280 0 0 {name=p2 lab=connect}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=connect_b}
C {devices/ipin.sym} -400 -240 0 0 {name=p4 lab=step}
C {devices/iopin.sym} -400 -220 0 0 {name=p5 lab=vdda}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=vssa}
