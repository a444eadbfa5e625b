v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -300 -180 0 0 {name=p2 lab=fb}
C {devices/iopin.sym} -300 -160 0 0 {name=p3 lab=vssa}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RF1 model=rppd w=0.5u l=48.5u b=0 m=1 body=vssa spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=in}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=r1}
T {rf in four segments of 25 kohm, 0.5 u wide} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=RF2 model=rppd w=0.5u l=48.5u b=0 m=1 body=vssa spiceprefix=X}
C {devices/lab_pin.sym} 0 -130 0 1 {name=l3 lab=r1}
C {devices/lab_pin.sym} 0 -70 0 1 {name=l4 lab=r2}
T {as rf1} 60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=RF3 model=rppd w=0.5u l=48.5u b=0 m=1 body=vssa spiceprefix=X}
C {devices/lab_pin.sym} 0 -230 0 1 {name=l5 lab=r2}
C {devices/lab_pin.sym} 0 -170 0 1 {name=l6 lab=r3}
T {as rf1} 60 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=RF4 model=rppd w=0.5u l=48.5u b=0 m=1 body=vssa spiceprefix=X}
C {devices/lab_pin.sym} 0 -330 0 1 {name=l7 lab=r3}
C {devices/lab_pin.sym} 0 -270 0 1 {name=l8 lab=fb}
T {as rf1} 60 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CF model=cap_cmim w=6.85u l=6.85u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l9 lab=in}
C {devices/lab_pin.sym} 300 30 0 1 {name=l10 lab=fb}
T {cf 72 ff, rf cf corner 22 mhz} 360 -10 0 0 0.2 0.2 {}
