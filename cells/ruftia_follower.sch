v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=v2}
C {devices/opin.sym} -300 -180 0 0 {name=p2 lab=fo}
C {devices/ipin.sym} -300 -160 0 0 {name=p3 lab=vb_n}
C {devices/ipin.sym} -300 -140 0 0 {name=p4 lab=pd_b}
C {devices/iopin.sym} -300 -120 0 0 {name=p5 lab=vdda}
C {devices/iopin.sym} -300 -100 0 0 {name=p6 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MF l=0.45u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdf}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=v2}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=fo}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=fo}
T {follower in its own p-well, bulk on fo, vgs about 0.85 v} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 300 0 0 0 {name=DW model=isolbox l=20u w=30u spiceprefix=X}
C {devices/lab_pin.sym} 300 -60 0 1 {name=l5 lab=fo}
C {devices/lab_pin.sym} 300 0 0 1 {name=l6 lab=vdf}
C {devices/lab_pin.sym} 300 60 0 1 {name=l7 lab=vssa}
T {isolated p-well of the follower, its n-well on the quiet drain} 360 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=MS l=1u w=80u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l8 lab=fo}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l9 lab=vb_n}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l10 lab=vsk}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l11 lab=vssa}
T {0.5 ma sink, l 1 u for a stiff source, 80 u to stay saturated at the bottom of fo at ff_hot} 60 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -400 0 0 {name=MSW l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l12 lab=vsk}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l13 lab=pd_b}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l14 lab=vssa}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l15 lab=vssa}
T {power-down switch in the sink} 60 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -600 0 0 {name=MFC l=0.45u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l16 lab=vdda}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l17 lab=vcasc}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l18 lab=vdf}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l19 lab=vssa}
T {drain cascode, keeps vdda ripple off the follower} 60 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -600 0 0 {name=RC model=rppd w=0.5u l=192u b=0 m=1 body=vssa spiceprefix=X}
C {devices/lab_pin.sym} 300 -630 0 1 {name=l20 lab=vdda}
C {devices/lab_pin.sym} 300 -570 0 1 {name=l21 lab=vcasc}
T {100 kohm, with ccf filters vdda ripple off the cascode's gate} 360 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -400 0 0 {name=CCF model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -430 0 1 {name=l22 lab=vcasc}
C {devices/lab_pin.sym} 300 -370 0 1 {name=l23 lab=vssa}
T {2 pf, corner near 700 khz} 360 -410 0 0 0.2 0.2 {}
