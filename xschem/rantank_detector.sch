v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rantank_detector.spice            Peak detector, replica and threshold divider} 0 -240 0 0 0.5 0.5 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=tp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=tn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=biasok}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vbdet}
C {opin.sym} -400 160 0 0 {name=p5 lab=vpk}
C {opin.sym} -400 200 0 0 {name=p6 lab=vref}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
T {supply header and reset} 0 60 0 0 0.4 0.4 {}
C {sky130_stdcells/inv_1.sym} 160 160 0 0 {name=XI1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 120.0 160.0 0 0 {name=l1 sig_type=std_logic lab=biasok}
C {lab_pin.sym} 200.0 160.0 0 1 {name=l2 sig_type=std_logic lab=biasokb}
T {local reset phase} 260 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 320 0 0 {name=MH L=0.15 W=20 nf=4 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 120.0 350.0 0 1 {name=l3 sig_type=std_logic lab=dsup}
C {lab_pin.sym} 80.0 320.0 0 0 {name=l4 sig_type=std_logic lab=biasokb}
C {lab_pin.sym} 120.0 290.0 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120.0 320.0 0 1 {name=l6 sig_type=std_logic lab=vdd}
T {hvt: off with VDD across it in power-down} 260 310 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 480 0 0 {name=MRH L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120.0 450.0 0 1 {name=l7 sig_type=std_logic lab=vpk}
C {lab_pin.sym} 80.0 480.0 0 0 {name=l8 sig_type=std_logic lab=biasokb}
C {lab_pin.sym} 120.0 510.0 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120.0 480.0 0 1 {name=l10 sig_type=std_logic lab=vss}
T {hold node reset} 260 470 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 640 0 0 {name=MRR L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120.0 610.0 0 1 {name=l11 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 80.0 640.0 0 0 {name=l12 sig_type=std_logic lab=biasokb}
C {lab_pin.sym} 120.0 670.0 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120.0 640.0 0 1 {name=l14 sig_type=std_logic lab=vss}
T {replica reset, same as XMRH} 260 630 0 0 0.25 0.25 {}
T {peak followers} 0 820 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 920 0 0 {name=MF1 L=0.6 W=16 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120.0 890.0 0 1 {name=l15 sig_type=std_logic lab=dsup}
C {lab_pin.sym} 80.0 920.0 0 0 {name=l16 sig_type=std_logic lab=tp}
C {lab_pin.sym} 120.0 950.0 0 1 {name=l17 sig_type=std_logic lab=vpk}
C {lab_pin.sym} 120.0 920.0 0 1 {name=l18 sig_type=std_logic lab=vss}
T {long and wide for matching against the replica} 260 910 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1080 0 0 {name=MF2 L=0.6 W=16 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120.0 1050.0 0 1 {name=l19 sig_type=std_logic lab=dsup}
C {lab_pin.sym} 80.0 1080.0 0 0 {name=l20 sig_type=std_logic lab=tn}
C {lab_pin.sym} 120.0 1110.0 0 1 {name=l21 sig_type=std_logic lab=vpk}
C {lab_pin.sym} 120.0 1080.0 0 1 {name=l22 sig_type=std_logic lab=vss}
T {matches XMF1} 260 1070 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1240 0 0 {name=CH model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 100.0 1210.0 0 0 {name=l23 sig_type=std_logic lab=vpk}
C {lab_pin.sym} 100.0 1270.0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {0.2 pF, 8 mV droop per LO cycle} 260 1230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1400 0 0 {name=MB L=0.5 W=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120.0 1370.0 0 1 {name=l25 sig_type=std_logic lab=vpk}
C {lab_pin.sym} 80.0 1400.0 0 0 {name=l26 sig_type=std_logic lab=vbdet}
C {lab_pin.sym} 120.0 1430.0 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120.0 1400.0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {40 uA nominal, about 25 uA at ss and -40 C} 260 1390 0 0 0.25 0.25 {}
T {the 1 um fingers copy the 10 um bias diode poorly, so the sink is sized for the weak corner} 260 1420 0 0 0.25 0.25 {}
T {hold-side load} 0 1580 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 100 1680 0 0 {name=RH1 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100.0 1650.0 0 0 {name=l29 sig_type=std_logic lab=h0b}
C {lab_pin.sym} 100.0 1710.0 0 0 {name=l30 sig_type=std_logic lab=h1}
C {lab_pin.sym} 80.0 1680.0 0 0 {name=l31 sig_type=std_logic lab=vss}
T {copy of the threshold divider, so both followers carry the same current} 260 1670 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 100 1800 0 0 {name=RH2 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100.0 1770.0 0 0 {name=l32 sig_type=std_logic lab=h1}
C {lab_pin.sym} 100.0 1830.0 0 0 {name=l33 sig_type=std_logic lab=h2}
C {lab_pin.sym} 80.0 1800.0 0 0 {name=l34 sig_type=std_logic lab=vss}
T {same unit} 260 1790 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 100 1920 0 0 {name=RH3 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100.0 1890.0 0 0 {name=l35 sig_type=std_logic lab=h2}
C {lab_pin.sym} 100.0 1950.0 0 0 {name=l36 sig_type=std_logic lab=h3}
C {lab_pin.sym} 80.0 1920.0 0 0 {name=l37 sig_type=std_logic lab=vss}
T {same unit} 260 1910 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 100 2040 0 0 {name=RH4 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100.0 2010.0 0 0 {name=l38 sig_type=std_logic lab=h3}
C {lab_pin.sym} 100.0 2070.0 0 0 {name=l39 sig_type=std_logic lab=h4}
C {lab_pin.sym} 80.0 2040.0 0 0 {name=l40 sig_type=std_logic lab=vss}
T {same unit} 260 2030 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 100 2160 0 0 {name=RH5 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100.0 2130.0 0 0 {name=l41 sig_type=std_logic lab=h4}
C {lab_pin.sym} 100.0 2190.0 0 0 {name=l42 sig_type=std_logic lab=h5}
C {lab_pin.sym} 80.0 2160.0 0 0 {name=l43 sig_type=std_logic lab=vss}
T {same unit} 260 2150 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 100 2280 0 0 {name=RH6 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100.0 2250.0 0 0 {name=l44 sig_type=std_logic lab=h5}
C {lab_pin.sym} 100.0 2310.0 0 0 {name=l45 sig_type=std_logic lab=h6}
C {lab_pin.sym} 80.0 2280.0 0 0 {name=l46 sig_type=std_logic lab=vss}
T {same unit} 260 2270 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 100 2400 0 0 {name=RH7 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100.0 2370.0 0 0 {name=l47 sig_type=std_logic lab=h6}
C {lab_pin.sym} 100.0 2430.0 0 0 {name=l48 sig_type=std_logic lab=h7}
C {lab_pin.sym} 80.0 2400.0 0 0 {name=l49 sig_type=std_logic lab=vss}
T {same unit} 260 2390 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 100 2520 0 0 {name=RH8 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100.0 2490.0 0 0 {name=l50 sig_type=std_logic lab=h7}
C {lab_pin.sym} 100.0 2550.0 0 0 {name=l51 sig_type=std_logic lab=h8}
C {lab_pin.sym} 80.0 2520.0 0 0 {name=l52 sig_type=std_logic lab=vss}
T {same unit} 260 2510 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 100 2640 0 0 {name=RH9 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100.0 2610.0 0 0 {name=l53 sig_type=std_logic lab=h8}
C {lab_pin.sym} 100.0 2670.0 0 0 {name=l54 sig_type=std_logic lab=h9}
C {lab_pin.sym} 80.0 2640.0 0 0 {name=l55 sig_type=std_logic lab=vss}
T {same unit} 260 2630 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 100 2760 0 0 {name=RH10 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100.0 2730.0 0 0 {name=l56 sig_type=std_logic lab=h9}
C {lab_pin.sym} 100.0 2790.0 0 0 {name=l57 sig_type=std_logic lab=h10}
C {lab_pin.sym} 80.0 2760.0 0 0 {name=l58 sig_type=std_logic lab=vss}
T {same unit} 260 2750 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 100 2880 0 0 {name=RH11 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100.0 2850.0 0 0 {name=l59 sig_type=std_logic lab=h10}
C {lab_pin.sym} 100.0 2910.0 0 0 {name=l60 sig_type=std_logic lab=h11}
C {lab_pin.sym} 80.0 2880.0 0 0 {name=l61 sig_type=std_logic lab=vss}
T {same unit} 260 2870 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 100 3000 0 0 {name=RH12 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100.0 2970.0 0 0 {name=l62 sig_type=std_logic lab=h11}
C {lab_pin.sym} 100.0 3030.0 0 0 {name=l63 sig_type=std_logic lab=h12}
C {lab_pin.sym} 80.0 3000.0 0 0 {name=l64 sig_type=std_logic lab=vss}
T {same unit} 260 2990 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 100 3120 0 0 {name=RH13 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100.0 3090.0 0 0 {name=l65 sig_type=std_logic lab=h12}
C {lab_pin.sym} 100.0 3150.0 0 0 {name=l66 sig_type=std_logic lab=h13}
C {lab_pin.sym} 80.0 3120.0 0 0 {name=l67 sig_type=std_logic lab=vss}
T {same unit} 260 3110 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 100 3240 0 0 {name=RH14 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100.0 3210.0 0 0 {name=l68 sig_type=std_logic lab=h13}
C {lab_pin.sym} 100.0 3270.0 0 0 {name=l69 sig_type=std_logic lab=vpk}
C {lab_pin.sym} 80.0 3240.0 0 0 {name=l70 sig_type=std_logic lab=vss}
T {same unit} 260 3230 0 0 0.25 0.25 {}
T {common-mode sense} 0 3540 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 100 3640 0 0 {name=RCP W=0.69 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100.0 3610.0 0 0 {name=l71 sig_type=std_logic lab=tp}
C {lab_pin.sym} 100.0 3670.0 0 0 {name=l72 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 80.0 3640.0 0 0 {name=l73 sig_type=std_logic lab=vss}
T {high enough to leave the tank Q alone} 260 3630 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 100 3800 0 0 {name=RCN W=0.69 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100.0 3770.0 0 0 {name=l74 sig_type=std_logic lab=tn}
C {lab_pin.sym} 100.0 3830.0 0 0 {name=l75 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 80.0 3800.0 0 0 {name=l76 sig_type=std_logic lab=vss}
T {matches XRCP} 260 3790 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 3960 0 0 {name=CCM model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 100.0 3930.0 0 0 {name=l77 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 100.0 3990.0 0 0 {name=l78 sig_type=std_logic lab=vss}
T {filters the second harmonic} 260 3950 0 0 0.25 0.25 {}
T {matched replica} 900 60 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 160 0 0 {name=MR1 L=0.6 W=16 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020.0 130.0 0 1 {name=l79 sig_type=std_logic lab=dsup}
C {lab_pin.sym} 980.0 160.0 0 0 {name=l80 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1020.0 190.0 0 1 {name=l81 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 1020.0 160.0 0 1 {name=l82 sig_type=std_logic lab=vss}
T {copy of XMF1} 1160 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 320 0 0 {name=MR2 L=0.6 W=16 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020.0 290.0 0 1 {name=l83 sig_type=std_logic lab=dsup}
C {lab_pin.sym} 980.0 320.0 0 0 {name=l84 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1020.0 350.0 0 1 {name=l85 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 1020.0 320.0 0 1 {name=l86 sig_type=std_logic lab=vss}
T {copy of XMF2} 1160 310 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 480 0 0 {name=CR model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000.0 450.0 0 0 {name=l87 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 1000.0 510.0 0 0 {name=l88 sig_type=std_logic lab=vss}
T {same hold as XCH} 1160 470 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 640 0 0 {name=MRB L=0.5 W=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020.0 610.0 0 1 {name=l89 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 980.0 640.0 0 0 {name=l90 sig_type=std_logic lab=vbdet}
C {lab_pin.sym} 1020.0 670.0 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020.0 640.0 0 1 {name=l92 sig_type=std_logic lab=vss}
T {same sink as XMB} 1160 630 0 0 0.25 0.25 {}
T {threshold divider} 900 820 0 0 0.4 0.4 {}
T {A ratio of like units sets vref = vrep + (vdd - vrep) / 8, so the threshold does not follow the resistor corner; 1/8 rather than 1/7 keeps the rising threshold 50 mV under its limit at the high-supply crossing.} 900 860 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1000 960 0 0 {name=RT1 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000.0 930.0 0 0 {name=l93 sig_type=std_logic lab=r0b}
C {lab_pin.sym} 1000.0 990.0 0 0 {name=l94 sig_type=std_logic lab=r1}
C {lab_pin.sym} 980.0 960.0 0 0 {name=l95 sig_type=std_logic lab=vss}
T {20 um unit, about 10 kohm} 1160 950 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1000 1080 0 0 {name=RT2 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000.0 1050.0 0 0 {name=l96 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1000.0 1110.0 0 0 {name=l97 sig_type=std_logic lab=r2}
C {lab_pin.sym} 980.0 1080.0 0 0 {name=l98 sig_type=std_logic lab=vss}
T {same unit} 1160 1070 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1000 1200 0 0 {name=RT3 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000.0 1170.0 0 0 {name=l99 sig_type=std_logic lab=r2}
C {lab_pin.sym} 1000.0 1230.0 0 0 {name=l100 sig_type=std_logic lab=r3}
C {lab_pin.sym} 980.0 1200.0 0 0 {name=l101 sig_type=std_logic lab=vss}
T {same unit} 1160 1190 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1000 1320 0 0 {name=RT4 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000.0 1290.0 0 0 {name=l102 sig_type=std_logic lab=r3}
C {lab_pin.sym} 1000.0 1350.0 0 0 {name=l103 sig_type=std_logic lab=r4}
C {lab_pin.sym} 980.0 1320.0 0 0 {name=l104 sig_type=std_logic lab=vss}
T {same unit} 1160 1310 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1000 1440 0 0 {name=RT5 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000.0 1410.0 0 0 {name=l105 sig_type=std_logic lab=r4}
C {lab_pin.sym} 1000.0 1470.0 0 0 {name=l106 sig_type=std_logic lab=r5}
C {lab_pin.sym} 980.0 1440.0 0 0 {name=l107 sig_type=std_logic lab=vss}
T {same unit} 1160 1430 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1000 1560 0 0 {name=RT6 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000.0 1530.0 0 0 {name=l108 sig_type=std_logic lab=r5}
C {lab_pin.sym} 1000.0 1590.0 0 0 {name=l109 sig_type=std_logic lab=r6}
C {lab_pin.sym} 980.0 1560.0 0 0 {name=l110 sig_type=std_logic lab=vss}
T {same unit} 1160 1550 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1000 1680 0 0 {name=RT7 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000.0 1650.0 0 0 {name=l111 sig_type=std_logic lab=r6}
C {lab_pin.sym} 1000.0 1710.0 0 0 {name=l112 sig_type=std_logic lab=r7}
C {lab_pin.sym} 980.0 1680.0 0 0 {name=l113 sig_type=std_logic lab=vss}
T {same unit} 1160 1670 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1000 1800 0 0 {name=RT8 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000.0 1770.0 0 0 {name=l114 sig_type=std_logic lab=r7}
C {lab_pin.sym} 1000.0 1830.0 0 0 {name=l115 sig_type=std_logic lab=r8}
C {lab_pin.sym} 980.0 1800.0 0 0 {name=l116 sig_type=std_logic lab=vss}
T {same unit} 1160 1790 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1000 1920 0 0 {name=RT9 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000.0 1890.0 0 0 {name=l117 sig_type=std_logic lab=r8}
C {lab_pin.sym} 1000.0 1950.0 0 0 {name=l118 sig_type=std_logic lab=r9}
C {lab_pin.sym} 980.0 1920.0 0 0 {name=l119 sig_type=std_logic lab=vss}
T {same unit} 1160 1910 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1000 2040 0 0 {name=RT10 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000.0 2010.0 0 0 {name=l120 sig_type=std_logic lab=r9}
C {lab_pin.sym} 1000.0 2070.0 0 0 {name=l121 sig_type=std_logic lab=r10}
C {lab_pin.sym} 980.0 2040.0 0 0 {name=l122 sig_type=std_logic lab=vss}
T {same unit} 1160 2030 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1000 2160 0 0 {name=RT11 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000.0 2130.0 0 0 {name=l123 sig_type=std_logic lab=r10}
C {lab_pin.sym} 1000.0 2190.0 0 0 {name=l124 sig_type=std_logic lab=r11}
C {lab_pin.sym} 980.0 2160.0 0 0 {name=l125 sig_type=std_logic lab=vss}
T {same unit} 1160 2150 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1000 2280 0 0 {name=RT12 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000.0 2250.0 0 0 {name=l126 sig_type=std_logic lab=r11}
C {lab_pin.sym} 1000.0 2310.0 0 0 {name=l127 sig_type=std_logic lab=vref}
C {lab_pin.sym} 980.0 2280.0 0 0 {name=l128 sig_type=std_logic lab=vss}
T {tap, fourteen units above} 1160 2270 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1000 2400 0 0 {name=RT13 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000.0 2370.0 0 0 {name=l129 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1000.0 2430.0 0 0 {name=l130 sig_type=std_logic lab=r13}
C {lab_pin.sym} 980.0 2400.0 0 0 {name=l131 sig_type=std_logic lab=vss}
T {two units below} 1160 2390 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1000 2520 0 0 {name=RT14 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000.0 2490.0 0 0 {name=l132 sig_type=std_logic lab=r13}
C {lab_pin.sym} 1000.0 2550.0 0 0 {name=l133 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 980.0 2520.0 0 0 {name=l134 sig_type=std_logic lab=vss}
T {same unit} 1160 2510 0 0 0.25 0.25 {}
T {divider compensation} 1800 60 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 160 0 0 {name=CT model=cap_mim_m3_1 W=6.5 L=6.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900.0 130.0 0 0 {name=l135 sig_type=std_logic lab=dsup}
C {lab_pin.sym} 1900.0 190.0 0 0 {name=l136 sig_type=std_logic lab=vref}
T {about 0.09 pF, one seventh of XCB and the comparator's input} 2060 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 320 0 0 {name=CB model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900.0 290.0 0 0 {name=l137 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1900.0 350.0 0 0 {name=l138 sig_type=std_logic lab=vrep}
T {about 0.45 pF, so vref keeps its ratio while vrep and dsup jump at release} 2060 310 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1000 2640 0 0 {name=RT15 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000.0 2610.0 0 0 {name=l300 sig_type=std_logic lab=dsup}
C {lab_pin.sym} 1000.0 2670.0 0 0 {name=l301 sig_type=std_logic lab=r0a}
C {lab_pin.sym} 980.0 2640.0 0 0 {name=l302 sig_type=std_logic lab=vss}
T {same unit, top of the divider} 1160 2630 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1000 2760 0 0 {name=RT16 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000.0 2730.0 0 0 {name=l303 sig_type=std_logic lab=r0a}
C {lab_pin.sym} 1000.0 2790.0 0 0 {name=l304 sig_type=std_logic lab=r0b}
C {lab_pin.sym} 980.0 2760.0 0 0 {name=l305 sig_type=std_logic lab=vss}
T {same unit, into XRT1} 1160 2750 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 100 3360 0 0 {name=RH15 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100.0 3330.0 0 0 {name=l306 sig_type=std_logic lab=dsup}
C {lab_pin.sym} 100.0 3390.0 0 0 {name=l307 sig_type=std_logic lab=h0a}
C {lab_pin.sym} 80.0 3360.0 0 0 {name=l308 sig_type=std_logic lab=vss}
T {same unit, top of the hold-side copy} 260 3350 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 100 3480 0 0 {name=RH16 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100.0 3450.0 0 0 {name=l309 sig_type=std_logic lab=h0a}
C {lab_pin.sym} 100.0 3510.0 0 0 {name=l310 sig_type=std_logic lab=h0b}
C {lab_pin.sym} 80.0 3480.0 0 0 {name=l311 sig_type=std_logic lab=vss}
T {same unit, into XRH1} 260 3470 0 0 0.25 0.25 {}
