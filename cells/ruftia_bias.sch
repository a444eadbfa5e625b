v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=iref}
C {devices/opin.sym} -400 -280 0 0 {name=p2 lab=vb_p}
C {devices/opin.sym} -400 -260 0 0 {name=p3 lab=vb_pc}
C {devices/opin.sym} -400 -220 0 0 {name=p5 lab=vb_n}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=vdda}
C {devices/iopin.sym} -400 -180 0 0 {name=p7 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MR l=1u w=15u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=iref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=sr}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vssa}
T {reference diode, three 5 um units, pin near 0.9 v} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RR w=1u l=57.7u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 170 0 1 {name=l5 lab=sr}
C {devices/lab_pin.sym} 0 230 0 1 {name=l6 lab=vssa}
T {0.15 v of degeneration, less noise for the legs to copy} 60 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CN model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 1 {name=l7 lab=iref}
C {devices/lab_pin.sym} 0 430 0 1 {name=l8 lab=vssa}
T {with the 20 kohm of the diode, a 1.3 mhz pole on its noise} 60 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MNS l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l9 lab=vbs0}
C {devices/lab_pin.sym} -20 800 0 0 {name=l10 lab=iref}
C {devices/lab_pin.sym} 20 830 0 1 {name=l11 lab=sns}
C {devices/lab_pin.sym} 20 800 0 1 {name=l12 lab=vssa}
T {one reference unit, 3.3 ua} 60 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RNS w=1u l=173.1u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 970 0 1 {name=l13 lab=sns}
C {devices/lab_pin.sym} 0 1030 0 1 {name=l14 lab=vssa}
T {three times rr} 60 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MPS l=2u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l15 lab=vdda}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l16 lab=vbs0}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l17 lab=vbs0}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l18 lab=vdda}
T {keeps vb_n off the slow vb_p node} 60 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -800 0 0 {name=MSP l=0.4u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -830 0 1 {name=l19 lab=vdda}
C {devices/lab_pin.sym} 1380 -800 0 0 {name=l20 lab=vssa}
C {devices/lab_pin.sym} 1420 -770 0 1 {name=l21 lab=swp}
C {devices/lab_pin.sym} 1420 -800 0 1 {name=l22 lab=vdda}
T {power-down switch of m4 at 1/10} 1460 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -600 0 0 {name=M4P l=0.6u w=60u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -630 0 1 {name=l23 lab=swp}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l24 lab=vbp0}
C {devices/lab_pin.sym} 1420 -570 0 1 {name=l25 lab=v3p}
C {devices/lab_pin.sym} 1420 -600 0 1 {name=l26 lab=vdda}
T {m4 at 1/10, same 15 um fingers} 1460 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -400 0 0 {name=M3P l=0.4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -430 0 1 {name=l27 lab=v3p}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l28 lab=vbpc0}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=l29 lab=vbp0}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=l30 lab=vdda}
T {m3 at 1/10, same 10 um fingers} 1460 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 -200 0 0 {name=RX w=4u l=56.9u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 -230 0 1 {name=l31 lab=vbp0}
C {devices/lab_pin.sym} 1400 -170 0 1 {name=l32 lab=vbpc0}
T {0.44 v, leaves m4 vdsat plus 60 mv at ss_hot} 1460 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MNP l=1u w=180u ng=36 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l33 lab=vbpc0}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l34 lab=iref}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l35 lab=snp}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l36 lab=vssa}
T {36 reference units, 120 ua} 1460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 200 0 0 {name=RNP w=11.28u l=57.7u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 170 0 1 {name=l37 lab=snp}
C {devices/lab_pin.sym} 1400 230 0 1 {name=l38 lab=vssa}
T {rr over 12, narrowed for the higher drain voltage} 1460 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 -800 0 0 {name=RP w=4u l=2u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2800 -830 0 1 {name=l39 lab=vbp0}
C {devices/lab_pin.sym} 2800 -770 0 1 {name=l40 lab=vb_p}
T {130 ohm, a link only; the plates sit on the replica's gate, which settles sooner than behind a resistor for the same noise} 2860 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 -600 0 0 {name=CP1 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 -630 0 1 {name=l41 lab=vb_p}
C {devices/lab_pin.sym} 2800 -570 0 1 {name=l42 lab=vdda}
T {120 pf in fifteen 8 pf plates, the largest the kit draws, to hold the line's noise without rp} 2860 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 -400 0 0 {name=CP2 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 -430 0 1 {name=l43 lab=vb_p}
C {devices/lab_pin.sym} 2800 -370 0 1 {name=l44 lab=vdda}
T {as cp1} 2860 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 -200 0 0 {name=CP3 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 -230 0 1 {name=l45 lab=vb_p}
C {devices/lab_pin.sym} 2800 -170 0 1 {name=l46 lab=vdda}
T {as cp1} 2860 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 0 0 0 {name=CP4 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 -30 0 1 {name=l47 lab=vb_p}
C {devices/lab_pin.sym} 2800 30 0 1 {name=l48 lab=vdda}
T {as cp1} 2860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 200 0 0 {name=CP5 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 170 0 1 {name=l49 lab=vb_p}
C {devices/lab_pin.sym} 2800 230 0 1 {name=l50 lab=vdda}
T {as cp1} 2860 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 400 0 0 {name=CP6 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 370 0 1 {name=l51 lab=vb_p}
C {devices/lab_pin.sym} 2800 430 0 1 {name=l52 lab=vdda}
T {as cp1} 2860 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 600 0 0 {name=CP7 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 570 0 1 {name=l53 lab=vb_p}
C {devices/lab_pin.sym} 2800 630 0 1 {name=l54 lab=vdda}
T {as cp1} 2860 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 800 0 0 {name=CP8 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 770 0 1 {name=l55 lab=vb_p}
C {devices/lab_pin.sym} 2800 830 0 1 {name=l56 lab=vdda}
T {as cp1} 2860 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 1000 0 0 {name=CP9 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 970 0 1 {name=l57 lab=vb_p}
C {devices/lab_pin.sym} 2800 1030 0 1 {name=l58 lab=vdda}
T {as cp1} 2860 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 1200 0 0 {name=CP10 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 1170 0 1 {name=l59 lab=vb_p}
C {devices/lab_pin.sym} 2800 1230 0 1 {name=l60 lab=vdda}
T {as cp1} 2860 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 1600 0 0 {name=RPC w=1u l=7.7u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2800 1570 0 1 {name=l61 lab=vbpc0}
C {devices/lab_pin.sym} 2800 1630 0 1 {name=l62 lab=vb_pc}
T {2 kohm, since every channel filters vb_pc again; 10 kohm slowed the line under the channel's filter} 2860 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 1800 0 0 {name=CPC model=cap_cmim w=44.7u l=44.7u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 1770 0 1 {name=l63 lab=vb_pc}
C {devices/lab_pin.sym} 2800 1830 0 1 {name=l64 lab=vdda}
T {3 pf on vdda like the source of m3; every channel adds its own filter} 2860 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 400 0 0 {name=MPK l=2u w=23.2u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 370 0 1 {name=l79 lab=vdda}
C {devices/lab_pin.sym} 4180 400 0 0 {name=l80 lab=vbs0}
C {devices/lab_pin.sym} 4220 430 0 1 {name=l81 lab=vbn0}
C {devices/lab_pin.sym} 4220 400 0 1 {name=l82 lab=vdda}
T {eight units, 27 ua} 4260 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 600 0 0 {name=MSR l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 570 0 1 {name=l83 lab=vbn0}
C {devices/lab_pin.sym} 4180 600 0 0 {name=l84 lab=vbn0}
C {devices/lab_pin.sym} 4220 630 0 1 {name=l85 lab=vskr}
C {devices/lab_pin.sym} 4220 600 0 1 {name=l86 lab=vssa}
T {4 u, ms of 80 u at 1/20, 0.53 ma in ms at tt} 4260 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 800 0 0 {name=MSWR l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 770 0 1 {name=l87 lab=vskr}
C {devices/lab_pin.sym} 4180 800 0 0 {name=l88 lab=vdda}
C {devices/lab_pin.sym} 4220 830 0 1 {name=l89 lab=vssa}
C {devices/lab_pin.sym} 4220 800 0 1 {name=l90 lab=vssa}
T {power-down switch of ms at 1/20} 4260 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4200 1000 0 0 {name=RNK w=1u l=153.81u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4200 970 0 1 {name=l91 lab=vbn0}
C {devices/lab_pin.sym} 4200 1030 0 1 {name=l92 lab=vb_n}
T {corner 1 mhz} 4260 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4200 1200 0 0 {name=CNK model=cap_cmim w=44.7u l=44.7u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4200 1170 0 1 {name=l93 lab=vb_n}
C {devices/lab_pin.sym} 4200 1230 0 1 {name=l94 lab=vssa}
T {3 pf} 4260 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 -800 0 0 {name=MSTS l=0.6u w=1.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5620 -830 0 1 {name=l101 lab=vdda}
C {devices/lab_pin.sym} 5580 -800 0 0 {name=l102 lab=vb_p}
C {devices/lab_pin.sym} 5620 -770 0 1 {name=l103 lab=ready}
C {devices/lab_pin.sym} 5620 -800 0 1 {name=l104 lab=vdda}
T {m4p at 1/41 on the line; at the settled vb_p it gives about 1.1 times mstk, so the pull-down lets go close to the settled line} 5660 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 -600 0 0 {name=MSTK l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5620 -630 0 1 {name=l105 lab=ready}
C {devices/lab_pin.sym} 5580 -600 0 0 {name=l106 lab=iref}
C {devices/lab_pin.sym} 5620 -570 0 1 {name=l107 lab=sstk}
C {devices/lab_pin.sym} 5620 -600 0 1 {name=l108 lab=vssa}
T {one reference unit, 3.6 ua} 5660 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5600 -400 0 0 {name=RSTK w=1u l=173.1u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 5600 -430 0 1 {name=l109 lab=sstk}
C {devices/lab_pin.sym} 5600 -370 0 1 {name=l110 lab=vssa}
T {as rns} 5660 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 -200 0 0 {name=MSTP l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5620 -230 0 1 {name=l111 lab=vb_p}
C {devices/lab_pin.sym} 5580 -200 0 0 {name=l112 lab=ready}
C {devices/lab_pin.sym} 5620 -170 0 1 {name=l113 lab=vssa}
C {devices/lab_pin.sym} 5620 -200 0 1 {name=l114 lab=vdda}
T {up to 0.6 ma out of the 80 pf while ready is low, vsg below -0.7 v once settled} 5660 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 7000 -600 0 0 {name=CP11 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 7000 -630 0 1 {name=l200 lab=vb_p}
C {devices/lab_pin.sym} 7000 -570 0 1 {name=l201 lab=vdda}
T {as cp1} 7060 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 7000 -400 0 0 {name=CP12 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 7000 -430 0 1 {name=l202 lab=vb_p}
C {devices/lab_pin.sym} 7000 -370 0 1 {name=l203 lab=vdda}
T {as cp1} 7060 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 7000 -200 0 0 {name=CP13 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 7000 -230 0 1 {name=l204 lab=vb_p}
C {devices/lab_pin.sym} 7000 -170 0 1 {name=l205 lab=vdda}
T {as cp1} 7060 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 7000 0 0 0 {name=CP14 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 7000 -30 0 1 {name=l206 lab=vb_p}
C {devices/lab_pin.sym} 7000 30 0 1 {name=l207 lab=vdda}
T {as cp1} 7060 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 7000 200 0 0 {name=CP15 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 7000 170 0 1 {name=l208 lab=vb_p}
C {devices/lab_pin.sym} 7000 230 0 1 {name=l209 lab=vdda}
T {as cp1} 7060 190 0 0 0.2 0.2 {}
