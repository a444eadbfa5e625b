v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -400 -280 0 0 {name=p2 lab=pd}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=vb_p}
C {devices/iopin.sym} -400 -240 0 0 {name=p4 lab=vdda}
C {devices/iopin.sym} -400 -220 0 0 {name=p5 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP l=0.6u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l6 lab=vdda}
C {devices/lab_pin.sym} -20 0 0 0 {name=l7 lab=vb_p}
C {devices/lab_pin.sym} 20 30 0 1 {name=l8 lab=y}
C {devices/lab_pin.sym} 20 0 0 1 {name=l9 lab=vdda}
T {1/50 of m4 on the shared vb_p, about 31 ua: 10 ua for the divider, the rest for m1r} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=MRC l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l12 lab=y}
C {devices/lab_pin.sym} -20 250 0 0 {name=l13 lab=y}
C {devices/lab_pin.sym} 20 280 0 1 {name=l14 lab=d1}
C {devices/lab_pin.sym} 20 250 0 1 {name=l15 lab=vssa}
T {keeps the drain of m1r near 0.25 v rather than at y, closer to m1's own} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=M1R l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l18 lab=d1}
C {devices/lab_pin.sym} -20 500 0 0 {name=l19 lab=r}
C {devices/lab_pin.sym} 20 530 0 1 {name=l20 lab=bot}
C {devices/lab_pin.sym} 20 500 0 1 {name=l21 lab=vssa}
T {m1 at its own current density, about 20 ua, within 15 mv of rest over the corners} 60 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RH model=rppd w=0.5u l=55u b=0 m=1 body=vssa spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l24 lab=y}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l25 lab=r}
T {y = r (rh + rl + rb) / (rl + rb), 0.27 v above rest at tt and 0.3 v at ss_hot} 1260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 250 0 0 {name=RL model=rppd w=0.5u l=63u b=0 m=1 body=vssa spiceprefix=X}
C {devices/lab_pin.sym} 1200 220 0 1 {name=l28 lab=r}
C {devices/lab_pin.sym} 1200 280 0 1 {name=l29 lab=x}
T {x 0.32 v below rest at tt and 0.34 v at ss_hot} 1260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 500 0 0 {name=RB model=rppd w=0.5u l=86u b=0 m=1 body=vssa spiceprefix=X}
C {devices/lab_pin.sym} 1200 470 0 1 {name=l32 lab=x}
C {devices/lab_pin.sym} 1200 530 0 1 {name=l33 lab=bot}
T {about 10 ua in the divider, so that mlr's current moves x little} 1260 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=MSW l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l36 lab=bot}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l37 lab=pd_b}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l38 lab=vssa}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l39 lab=vssa}
T {opens the reference in power-down, under 10 mv lost} 1260 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MIP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l42 lab=vdda}
C {devices/lab_pin.sym} -20 800 0 0 {name=l43 lab=pd}
C {devices/lab_pin.sym} 20 830 0 1 {name=l44 lab=pd_b}
C {devices/lab_pin.sym} 20 800 0 1 {name=l45 lab=vdda}
T {inverter for pd_b, small: it only drives the gates of msw} 60 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1050 0 0 {name=MIN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1020 0 1 {name=l48 lab=pd_b}
C {devices/lab_pin.sym} -20 1050 0 0 {name=l49 lab=pd}
C {devices/lab_pin.sym} 20 1080 0 1 {name=l50 lab=vssa}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l51 lab=vssa}
T {inverter for pd_b, small: it only drives the gates of msw} 60 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 250 0 0 {name=MPL l=0.8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 220 0 1 {name=l54 lab=vdda}
C {devices/lab_pin.sym} 2380 250 0 0 {name=l55 lab=vb_p}
C {devices/lab_pin.sym} 2420 280 0 1 {name=l56 lab=gl}
C {devices/lab_pin.sym} 2420 250 0 1 {name=l57 lab=vdda}
T {about 1 ua into mlr, and into mld in power-down} 2460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 500 0 0 {name=MLR l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 470 0 1 {name=l60 lab=gl}
C {devices/lab_pin.sym} 2380 500 0 0 {name=l61 lab=gl}
C {devices/lab_pin.sym} 2420 530 0 1 {name=l62 lab=x}
C {devices/lab_pin.sym} 2420 500 0 1 {name=l63 lab=vssa}
T {ml at half its width, so that ml carries about 2 ua with in at x; its own 1/gm holds gl, so gl needs no capacitor} 2460 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 800 0 0 {name=MLD l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 770 0 1 {name=l66 lab=gl}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l67 lab=pd}
C {devices/lab_pin.sym} 2420 830 0 1 {name=l68 lab=vssa}
C {devices/lab_pin.sym} 2420 800 0 1 {name=l69 lab=vssa}
T {holds gl low in power-down, so that ml stays off} 2460 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1050 0 0 {name=ML l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1020 0 1 {name=l72 lab=in}
C {devices/lab_pin.sym} 2380 1050 0 0 {name=l73 lab=gl}
C {devices/lab_pin.sym} 2420 1080 0 1 {name=l74 lab=vdda}
C {devices/lab_pin.sym} 2420 1050 0 1 {name=l75 lab=vssa}
T {in on the shared middle strip for little capacitance; under 0.25 na at rest at ss_hot} 2460 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 0 0 0 {name=MHR l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 -30 0 1 {name=l78 lab=y}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l79 lab=gh}
C {devices/lab_pin.sym} 3620 30 0 1 {name=l80 lab=gh}
C {devices/lab_pin.sym} 3620 0 0 1 {name=l81 lab=y}
T {mh at half its width and 1.4 ua in its well on y, so that mh carries about 2.5 ua with in at y; holds gh without a capacitor} 3660 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 250 0 0 {name=MHS l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 220 0 1 {name=l84 lab=gh}
C {devices/lab_pin.sym} 3580 250 0 0 {name=l85 lab=r}
C {devices/lab_pin.sym} 3620 280 0 1 {name=l86 lab=bot}
C {devices/lab_pin.sym} 3620 250 0 1 {name=l87 lab=vssa}
T {a copy of m1's density on r, about 1.2 ua} 3660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 500 0 0 {name=MH l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 470 0 1 {name=l90 lab=vssa}
C {devices/lab_pin.sym} 3580 500 0 0 {name=l91 lab=gh}
C {devices/lab_pin.sym} 3620 530 0 1 {name=l92 lab=in}
C {devices/lab_pin.sym} 3620 500 0 1 {name=l93 lab=y}
T {in on the shared middle strip; its well on y reverse-biases it at rest, under 0.4 na at ss_hot} 3660 490 0 0 0.2 0.2 {}
