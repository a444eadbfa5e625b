v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 -180 0 0 {name=p2 lab=v2}
C {devices/ipin.sym} -300 -160 0 0 {name=p3 lab=vb_p}
C {devices/ipin.sym} -300 -140 0 0 {name=p4 lab=vb_pc}
C {devices/ipin.sym} -300 -100 0 0 {name=p6 lab=pd}
C {devices/iopin.sym} -300 -80 0 0 {name=p7 lab=vdda}
C {devices/iopin.sym} -300 -60 0 0 {name=p8 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=240u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=v1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vssa}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vssa}
T {minimum of make width at 1.2 ma, flat from 180 u to 360 u} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=M2 l=0.45u w=200u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l5 lab=v2}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l6 lab=vb_nc}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l7 lab=v1}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l8 lab=vssa}
T {cascode, 200 u so it stays saturated with v2 at its lowest at ff_hot} 60 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=M3 l=0.4u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l9 lab=v3}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l10 lab=vb_pc}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l11 lab=v2}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l12 lab=vdda}
T {cascode, vsd near 0.25 v at ss_cold for v2 headroom} 60 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -600 0 0 {name=M4 l=0.6u w=600u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l13 lab=vsw}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l14 lab=vb_p}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l15 lab=v3}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l16 lab=vdda}
T {1.2 ma source, vdsat 0.2 v, l 0.6 u for output resistance} 60 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -800 0 0 {name=MPD l=0.4u w=300u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -830 0 1 {name=l17 lab=vdda}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l18 lab=pd_gate}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l19 lab=vsw}
C {devices/lab_pin.sym} 20 -800 0 1 {name=l20 lab=vdda}
T {power-down switch, 15 ohm on, under 20 mv lost} 60 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -200 0 0 {name=MCL l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l21 lab=v2}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l22 lab=pd}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l23 lab=vssa}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l24 lab=vssa}
T {holds v2 low in power-down so the follower turns off} 360 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CC model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l25 lab=v2}
C {devices/lab_pin.sym} 300 30 0 1 {name=l26 lab=vssa}
T {compensation, sets the crossover near 72 mhz at tt with the channel extracted} 360 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -800 0 0 {name=RPD model=rppd w=0.5u l=192u b=0 m=1 body=vssa spiceprefix=X}
C {devices/lab_pin.sym} 600 -830 0 1 {name=l27 lab=pd}
C {devices/lab_pin.sym} 600 -770 0 1 {name=l28 lab=pd_gate}
T {100 kohm, with cpd and the gate of mpd a corner near 600 khz} 660 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -600 0 0 {name=CPD model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -630 0 1 {name=l29 lab=pd_gate}
C {devices/lab_pin.sym} 600 -570 0 1 {name=l30 lab=vdda}
T {2 pf, the gate of mpd follows vdda above 600 khz, so its on-resistance no longer moves with the supply} 660 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -600 0 0 {name=M4L l=0.6u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -630 0 1 {name=l31 lab=vdda}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l32 lab=vb_p}
C {devices/lab_pin.sym} 920 -570 0 1 {name=l33 lab=vb_nc}
C {devices/lab_pin.sym} 920 -600 0 1 {name=l34 lab=vdda}
T {5u, m4 at 1/120 ahead of mpd: m2's gate stays biased through power-down, and with no mpd drop in its source v1 sits where it did behind mpd} 960 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -400 0 0 {name=M2L l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l35 lab=vb_nc}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l36 lab=vb_nc}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l37 lab=v1l}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l38 lab=vssa}
T {m2 at 1/100, the same current density} 960 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -200 0 0 {name=RNL model=rppd w=0.5u l=64.3u b=0 m=1 body=vssa spiceprefix=X}
C {devices/lab_pin.sym} 900 -230 0 1 {name=l39 lab=v1l}
C {devices/lab_pin.sym} 900 -170 0 1 {name=l40 lab=vssa}
T {33 kohm, 0.4 v for the drain of m1} 960 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=CNL model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l41 lab=vb_nc}
C {devices/lab_pin.sym} 900 30 0 1 {name=l42 lab=vssa}
T {2 pf holds the gate of m2 against its own drain} 960 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=MCNL l=4u w=216u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 1 {name=l47 lab=vssa}
C {devices/lab_pin.sym} 880 200 0 0 {name=l48 lab=vb_nc}
C {devices/lab_pin.sym} 920 230 0 1 {name=l49 lab=vssa}
C {devices/lab_pin.sym} 920 200 0 1 {name=l50 lab=vssa}
T {3.8 pf beside cnl in the free substrate under ccf, takes the noise of m4l, m2l and rnl from 2 % to 0.3 % of the input noise power at ff_hot} 960 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -1050 0 0 {name=MPB l=0.4u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -1080 0 1 {name=l43 lab=pd_gate}
C {devices/lab_pin.sym} 580 -1050 0 0 {name=l44 lab=pd}
C {devices/lab_pin.sym} 620 -1020 0 1 {name=l45 lab=vssa}
C {devices/lab_pin.sym} 620 -1050 0 1 {name=l46 lab=vdda}
T {20u, pulls the gate of mpd to vssa as soon as pd falls, so the amplifier is up before fo and in are pulled down; off once rpd has taken the gate below its threshold} 660 -1060 0 0 0.2 0.2 {}
