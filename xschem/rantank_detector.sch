v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rantank_detector.spice               Peak detector and matched replica} 0 -240 0 0 0.5 0.5 {}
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
C {lab_pin.sym} 120.0 450.0 0 1 {name=l7 sig_type=std_logic lab=vhold}
C {lab_pin.sym} 80.0 480.0 0 0 {name=l8 sig_type=std_logic lab=biasokb}
C {lab_pin.sym} 120.0 510.0 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120.0 480.0 0 1 {name=l10 sig_type=std_logic lab=vss}
T {hold node reset} 260 470 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 640 0 0 {name=MRR L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120.0 610.0 0 1 {name=l11 sig_type=std_logic lab=vref}
C {lab_pin.sym} 80.0 640.0 0 0 {name=l12 sig_type=std_logic lab=biasokb}
C {lab_pin.sym} 120.0 670.0 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120.0 640.0 0 1 {name=l14 sig_type=std_logic lab=vss}
T {replica reset, same as XMRH} 260 630 0 0 0.25 0.25 {}
T {peak followers} 0 820 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 920 0 0 {name=MF1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120.0 890.0 0 1 {name=l15 sig_type=std_logic lab=dsup}
C {lab_pin.sym} 80.0 920.0 0 0 {name=l16 sig_type=std_logic lab=tp}
C {lab_pin.sym} 120.0 950.0 0 1 {name=l17 sig_type=std_logic lab=vhold}
C {lab_pin.sym} 120.0 920.0 0 1 {name=l18 sig_type=std_logic lab=vss}
T {small, loads the tank with a few fF} 260 910 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1080 0 0 {name=MF2 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120.0 1050.0 0 1 {name=l19 sig_type=std_logic lab=dsup}
C {lab_pin.sym} 80.0 1080.0 0 0 {name=l20 sig_type=std_logic lab=tn}
C {lab_pin.sym} 120.0 1110.0 0 1 {name=l21 sig_type=std_logic lab=vhold}
C {lab_pin.sym} 120.0 1080.0 0 1 {name=l22 sig_type=std_logic lab=vss}
T {matches XMF1} 260 1070 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1240 0 0 {name=CH model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 100.0 1210.0 0 0 {name=l23 sig_type=std_logic lab=vhold}
C {lab_pin.sym} 100.0 1270.0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {0.2 pF, 8 mV droop per LO cycle} 260 1230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1400 0 0 {name=MB L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120.0 1370.0 0 1 {name=l25 sig_type=std_logic lab=vhold}
C {lab_pin.sym} 80.0 1400.0 0 0 {name=l26 sig_type=std_logic lab=vbdet}
C {lab_pin.sym} 120.0 1430.0 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120.0 1400.0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {10 uA bleed} 260 1390 0 0 0.25 0.25 {}
T {threshold offset} 0 1580 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 100 1680 0 0 {name=RO W=0.69 L=48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100.0 1650.0 0 0 {name=l29 sig_type=std_logic lab=vhold}
C {lab_pin.sym} 100.0 1710.0 0 0 {name=l30 sig_type=std_logic lab=vpk}
C {lab_pin.sym} 80.0 1680.0 0 0 {name=l31 sig_type=std_logic lab=vss}
T {sets the threshold with the 10 uA below} 260 1670 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1840 0 0 {name=MO L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120.0 1810.0 0 1 {name=l32 sig_type=std_logic lab=vpk}
C {lab_pin.sym} 80.0 1840.0 0 0 {name=l33 sig_type=std_logic lab=vbdet}
C {lab_pin.sym} 120.0 1870.0 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120.0 1840.0 0 1 {name=l35 sig_type=std_logic lab=vss}
T {10 uA from the reference} 260 1830 0 0 0.25 0.25 {}
T {common-mode sense} 0 2020 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 100 2120 0 0 {name=RCP W=0.69 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100.0 2090.0 0 0 {name=l36 sig_type=std_logic lab=tp}
C {lab_pin.sym} 100.0 2150.0 0 0 {name=l37 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 80.0 2120.0 0 0 {name=l38 sig_type=std_logic lab=vss}
T {high enough to leave the tank Q alone} 260 2110 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 100 2280 0 0 {name=RCN W=0.69 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100.0 2250.0 0 0 {name=l39 sig_type=std_logic lab=tn}
C {lab_pin.sym} 100.0 2310.0 0 0 {name=l40 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 80.0 2280.0 0 0 {name=l41 sig_type=std_logic lab=vss}
T {matches XRCP} 260 2270 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 2440 0 0 {name=CCM model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 100.0 2410.0 0 0 {name=l42 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 100.0 2470.0 0 0 {name=l43 sig_type=std_logic lab=vss}
T {filters the second harmonic} 260 2430 0 0 0.25 0.25 {}
T {matched replica} 900 60 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 160 0 0 {name=MR1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020.0 130.0 0 1 {name=l44 sig_type=std_logic lab=dsup}
C {lab_pin.sym} 980.0 160.0 0 0 {name=l45 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1020.0 190.0 0 1 {name=l46 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1020.0 160.0 0 1 {name=l47 sig_type=std_logic lab=vss}
T {copy of XMF1} 1160 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 320 0 0 {name=MR2 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020.0 290.0 0 1 {name=l48 sig_type=std_logic lab=dsup}
C {lab_pin.sym} 980.0 320.0 0 0 {name=l49 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1020.0 350.0 0 1 {name=l50 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1020.0 320.0 0 1 {name=l51 sig_type=std_logic lab=vss}
T {copy of XMF2} 1160 310 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 480 0 0 {name=CR model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000.0 450.0 0 0 {name=l52 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1000.0 510.0 0 0 {name=l53 sig_type=std_logic lab=vss}
T {same hold as XCH} 1160 470 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 640 0 0 {name=MRB L=0.5 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020.0 610.0 0 1 {name=l54 sig_type=std_logic lab=vref}
C {lab_pin.sym} 980.0 640.0 0 0 {name=l55 sig_type=std_logic lab=vbdet}
C {lab_pin.sym} 1020.0 670.0 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020.0 640.0 0 1 {name=l57 sig_type=std_logic lab=vss}
T {bleed plus offset current, as the hold side sinks} 1160 630 0 0 0.25 0.25 {}
