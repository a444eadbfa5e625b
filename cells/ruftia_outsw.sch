v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=out}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=oe}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=fo}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=out}
T {p-well on out removes the body effect, 53 to 83 ohm over the swing at ss_hot; minimum l for its on-resistance} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 250 0 0 {name=MP1 l=0.6u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l5 lab=fo}
C {devices/lab_pin.sym} -20 250 0 0 {name=l6 lab=oe_b}
C {devices/lab_pin.sym} 20 280 0 1 {name=l7 lab=out}
C {devices/lab_pin.sym} 20 250 0 1 {name=l8 lab=fo}
T {n-well on fo, which stays above out when the gate is open; rated l since its gate holds vdda when open} 60 230 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 0 600 0 0 {name=DW model=isolbox l=10u w=16u spiceprefix=X}
C {devices/lab_pin.sym} 0 540 0 1 {name=l21 lab=out}
C {devices/lab_pin.sym} 0 600 0 1 {name=l22 lab=vdda}
C {devices/lab_pin.sym} 0 660 0 1 {name=l23 lab=vssa}
T {isolated p-well of mn1, its junction on the 2 pf side} 60 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=R1 w=1e-6 l=7.47e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 -30 0 1 {name=l9 lab=fo}
C {devices/lab_pin.sym} 1400 30 0 1 {name=l10 lab=mid}
T {2.0 kohm with its end resistance, keeps the 5 pF bus off the follower} 1460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 250 0 0 {name=MN2 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 220 0 1 {name=l11 lab=tbus}
C {devices/lab_pin.sym} 1380 250 0 0 {name=l12 lab=te}
C {devices/lab_pin.sym} 1420 280 0 1 {name=l13 lab=mid}
C {devices/lab_pin.sym} 1420 250 0 1 {name=l14 lab=vssa}
T {0.3 to 0.4 kohm at tt; behind R1, so fo barely sees it} 1460 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 500 0 0 {name=MP2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 470 0 1 {name=l15 lab=mid}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l16 lab=te_b}
C {devices/lab_pin.sym} 1420 530 0 1 {name=l17 lab=tbus}
C {devices/lab_pin.sym} 1420 500 0 1 {name=l18 lab=vdda}
T {completes the bus gate} 1460 480 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=fo}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -400 -260 0 0 {name=p3 lab=tbus}
C {devices/ipin.sym} -400 -240 0 0 {name=p4 lab=oe}
C {devices/ipin.sym} -400 -220 0 0 {name=p5 lab=oe_b}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=te}
C {devices/ipin.sym} -400 -180 0 0 {name=p7 lab=te_b}
C {devices/iopin.sym} -400 -160 0 0 {name=p8 lab=vdda}
C {devices/iopin.sym} -400 -140 0 0 {name=p9 lab=vssa}
