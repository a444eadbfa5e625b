v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=vb_p}
C {devices/ipin.sym} -300 -180 0 0 {name=p2 lab=vb_pc}
C {devices/ipin.sym} -300 -140 0 0 {name=p4 lab=vb_n}
C {devices/opin.sym} -300 -120 0 0 {name=p5 lab=local_p}
C {devices/opin.sym} -300 -100 0 0 {name=p6 lab=local_pc}
C {devices/opin.sym} -300 -60 0 0 {name=p8 lab=local_n}
C {devices/iopin.sym} -300 -40 0 0 {name=p9 lab=vdda}
C {devices/iopin.sym} -300 -20 0 0 {name=p10 lab=vssa}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RP model=rppd w=0.5u l=30.8u b=0 m=1 body=vdda spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=vb_p}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=local_p}
T {16 kohm over an n-well on vdda; above the corner its noise on the gate of m4 goes as 1/(c sqrt(r)), and a smaller r with a larger c settles sooner} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CP1 model=cap_cmim w=34u l=49u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l3 lab=local_p}
C {devices/lab_pin.sym} 300 30 0 1 {name=l4 lab=vdda}
T {2.5 pf to the channel's own vdda beside the core's vb_p pin} 360 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=CP2 model=cap_cmim w=44u l=17u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 170 0 1 {name=l5 lab=local_p}
C {devices/lab_pin.sym} 300 230 0 1 {name=l6 lab=vdda}
T {over mc, left of the supply column in the band above the core} 360 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 400 0 0 {name=CP3 model=cap_cmim w=78.5u l=17u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 370 0 1 {name=l7 lab=local_p}
C {devices/lab_pin.sym} 300 430 0 1 {name=l8 lab=vdda}
T {over mc, right of the supply column} 360 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MC l=2u w=648u ng=54 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l9 lab=vdda}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 lab=local_p}
C {devices/lab_pin.sym} 20 430 0 1 {name=l15 lab=vdda}
C {devices/lab_pin.sym} 20 400 0 1 {name=l16 lab=vdda}
T {5.3 pf of gate to vdda, about 4 ff/um2 once inverted; below threshold it holds half as much, so the line carries less charge at start-up than a mim of the same value} 60 410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RPC model=rppd w=0.5u l=96u b=0 m=1 body=vssa spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 1 {name=l11 lab=vb_pc}
C {devices/lab_pin.sym} 0 830 0 1 {name=l12 lab=local_pc}
T {50 kohm, keeps the swing that m3 puts on its gate off the shared line} 60 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 800 0 0 {name=CPC model=cap_cmim w=44.7u l=44.7u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 770 0 1 {name=l13 lab=local_pc}
C {devices/lab_pin.sym} 300 830 0 1 {name=l14 lab=vdda}
T {3 pf to vdda, corner near 1 mhz, large against the gate-drain capacitance of m3 so that the gate follows vdda} 360 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RN model=rppd w=0.5u l=77u b=0 m=1 body=vssa spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 1 {name=l19 lab=vb_n}
C {devices/lab_pin.sym} 0 1230 0 1 {name=l20 lab=local_n}
T {40 kohm, with cn a corner near 8 mhz that keeps the swing of ms's gate-drain capacitance off the shared vb_n} 60 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1200 0 0 {name=CN model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1170 0 1 {name=l21 lab=local_n}
C {devices/lab_pin.sym} 300 1230 0 1 {name=l22 lab=vssa}
T {0.5 pf to vssa like the source of ms, small so the generator's 44 kohm replica still settles it} 360 1190 0 0 0.2 0.2 {}
