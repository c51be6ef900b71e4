v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rantank_core.spice                      Complementary LC core and bank} 0 -240 0 0 0.5 0.5 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=tp}
C {iopin.sym} -400 40 0 0 {name=p2 lab=tn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vtail}
C {ipin.sym} -400 120 0 0 {name=p4 lab=biasok}
C {ipin.sym} -400 160 0 0 {name=p5 lab=code3}
C {ipin.sym} -400 200 0 0 {name=p6 lab=code2}
C {ipin.sym} -400 240 0 0 {name=p7 lab=code1}
C {ipin.sym} -400 280 0 0 {name=p8 lab=code0}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vss}
T {tail current source} 0 60 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 160 0 0 {name=MT L=0.5 W=600 nf=60 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120.0 130.0 0 1 {name=l1 sig_type=std_logic lab=ns}
C {lab_pin.sym} 80.0 160.0 0 0 {name=l2 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 120.0 190.0 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120.0 160.0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {60 copies of the bias diode for 6.0 mA} 260 150 0 0 0.25 0.25 {}
T {cross-coupled NMOS pair} 0 340 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 440 0 0 {name=MN1 L=0.15 W=200 nf=40 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120.0 410.0 0 1 {name=l5 sig_type=std_logic lab=tp}
C {lab_pin.sym} 80.0 440.0 0 0 {name=l6 sig_type=std_logic lab=tn}
C {lab_pin.sym} 120.0 470.0 0 1 {name=l7 sig_type=std_logic lab=ns}
C {lab_pin.sym} 120.0 440.0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {lvt in moderate inversion for headroom} 260 430 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 600 0 0 {name=MN2 L=0.15 W=200 nf=40 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120.0 570.0 0 1 {name=l9 sig_type=std_logic lab=tn}
C {lab_pin.sym} 80.0 600.0 0 0 {name=l10 sig_type=std_logic lab=tp}
C {lab_pin.sym} 120.0 630.0 0 1 {name=l11 sig_type=std_logic lab=ns}
C {lab_pin.sym} 120.0 600.0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {matches XMN1} 260 590 0 0 0.25 0.25 {}
T {cross-coupled PMOS pair} 0 780 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 880 0 0 {name=MP1 L=0.35 W=400 nf=80 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120.0 910.0 0 1 {name=l13 sig_type=std_logic lab=tp}
C {lab_pin.sym} 80.0 880.0 0 0 {name=l14 sig_type=std_logic lab=tn}
C {lab_pin.sym} 120.0 850.0 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120.0 880.0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {L=0.35 keeps the lvt leakage low} 260 870 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1040 0 0 {name=MP2 L=0.35 W=400 nf=80 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120.0 1070.0 0 1 {name=l17 sig_type=std_logic lab=tn}
C {lab_pin.sym} 80.0 1040.0 0 0 {name=l18 sig_type=std_logic lab=tp}
C {lab_pin.sym} 120.0 1010.0 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120.0 1040.0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {matches XMP1} 260 1030 0 0 0.25 0.25 {}
T {fixed tank capacitor} 0 1220 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1320 0 0 {name=CFA model=cap_mim_m3_1 W=13.0 L=13.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 100.0 1290.0 0 0 {name=l21 sig_type=std_logic lab=tp}
C {lab_pin.sym} 100.0 1350.0 0 0 {name=l22 sig_type=std_logic lab=tn}
T {half of the fixed capacitor, top plate on tp; band centre near code 7} 260 1310 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1420 0 0 {name=CFB model=cap_mim_m3_1 W=13.0 L=13.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 100.0 1390.0 0 0 {name=l290 sig_type=std_logic lab=tn}
C {lab_pin.sym} 100.0 1450.0 0 0 {name=l291 sig_type=std_logic lab=tp}
T {other half crossed, top plate on tn, so each tank node sees one top and one bottom plate} 260 1410 0 0 0.25 0.25 {}
T {bank bit 0} 0 1500 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1600 0 0 {name=C0P model=cap_mim_m3_1 W=7.6 L=7.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 100.0 1570.0 0 0 {name=l23 sig_type=std_logic lab=tp}
C {lab_pin.sym} 100.0 1630.0 0 0 {name=l24 sig_type=std_logic lab=b0p}
T {120 fF, 60 fF differential LSB} 260 1590 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1760 0 0 {name=C0N model=cap_mim_m3_1 W=7.6 L=7.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 100.0 1730.0 0 0 {name=l25 sig_type=std_logic lab=tn}
C {lab_pin.sym} 100.0 1790.0 0 0 {name=l26 sig_type=std_logic lab=b0n}
T {matches XC0P} 260 1750 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1920 0 0 {name=S0 L=0.15 W=16 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120.0 1890.0 0 1 {name=l27 sig_type=std_logic lab=b0p}
C {lab_pin.sym} 80.0 1920.0 0 0 {name=l28 sig_type=std_logic lab=g0}
C {lab_pin.sym} 120.0 1950.0 0 1 {name=l29 sig_type=std_logic lab=b0n}
C {lab_pin.sym} 120.0 1920.0 0 1 {name=l30 sig_type=std_logic lab=vss}
T {switch Q near 50 at 2.44 GHz} 260 1910 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2080 0 0 {name=B0P L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120.0 2050.0 0 1 {name=l31 sig_type=std_logic lab=b0p}
C {lab_pin.sym} 80.0 2080.0 0 0 {name=l32 sig_type=std_logic lab=g0}
C {lab_pin.sym} 120.0 2110.0 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120.0 2080.0 0 1 {name=l34 sig_type=std_logic lab=vss}
T {weak pull-down, little added capacitance} 260 2070 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2240 0 0 {name=B0N L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120.0 2210.0 0 1 {name=l35 sig_type=std_logic lab=b0n}
C {lab_pin.sym} 80.0 2240.0 0 0 {name=l36 sig_type=std_logic lab=g0}
C {lab_pin.sym} 120.0 2270.0 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120.0 2240.0 0 1 {name=l38 sig_type=std_logic lab=vss}
T {matches XB0P} 260 2230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2400 0 0 {name=P0P L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120.0 2430.0 0 1 {name=l39 sig_type=std_logic lab=b0p}
C {lab_pin.sym} 80.0 2400.0 0 0 {name=l40 sig_type=std_logic lab=g0}
C {lab_pin.sym} 120.0 2370.0 0 1 {name=l41 sig_type=std_logic lab=tp}
C {lab_pin.sym} 120.0 2400.0 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {off bit follows the tank DC, never above VDD} 260 2390 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2560 0 0 {name=P0N L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120.0 2590.0 0 1 {name=l43 sig_type=std_logic lab=b0n}
C {lab_pin.sym} 80.0 2560.0 0 0 {name=l44 sig_type=std_logic lab=g0}
C {lab_pin.sym} 120.0 2530.0 0 1 {name=l45 sig_type=std_logic lab=tn}
C {lab_pin.sym} 120.0 2560.0 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {matches XP0P} 260 2550 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 160 2720 0 0 {name=XD0A VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 120.0 2720.0 0 0 {name=l47 sig_type=std_logic lab=code0}
C {lab_pin.sym} 200.0 2720.0 0 1 {name=l48 sig_type=std_logic lab=c0b}
T {pin buffer} 260 2710 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_2.sym} 160 2880 0 0 {name=XD0B VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 120.0 2880.0 0 0 {name=l49 sig_type=std_logic lab=c0b}
C {lab_pin.sym} 200.0 2880.0 0 1 {name=l50 sig_type=std_logic lab=g0}
T {drives the switch gate} 260 2870 0 0 0.25 0.25 {}
T {bank bit 1} 900 60 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 160 0 0 {name=C1P model=cap_mim_m3_1 W=7.6 L=7.6 MF=2 spiceprefix=X}
C {lab_pin.sym} 1000.0 130.0 0 0 {name=l51 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1000.0 190.0 0 0 {name=l52 sig_type=std_logic lab=b1p}
T {two unit capacitors of bit 0, for a common-centroid array} 1160 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 320 0 0 {name=C1N model=cap_mim_m3_1 W=7.6 L=7.6 MF=2 spiceprefix=X}
C {lab_pin.sym} 1000.0 290.0 0 0 {name=l53 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1000.0 350.0 0 0 {name=l54 sig_type=std_logic lab=b1n}
T {matches XC1P} 1160 310 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 480 0 0 {name=S1 L=0.15 W=32 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020.0 450.0 0 1 {name=l55 sig_type=std_logic lab=b1p}
C {lab_pin.sym} 980.0 480.0 0 0 {name=l56 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1020.0 510.0 0 1 {name=l57 sig_type=std_logic lab=b1n}
C {lab_pin.sym} 1020.0 480.0 0 1 {name=l58 sig_type=std_logic lab=vss}
T {twice bit 0} 1160 470 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 640 0 0 {name=B1P L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020.0 610.0 0 1 {name=l59 sig_type=std_logic lab=b1p}
C {lab_pin.sym} 980.0 640.0 0 0 {name=l60 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1020.0 670.0 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020.0 640.0 0 1 {name=l62 sig_type=std_logic lab=vss}
T {weak pull-down} 1160 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=B1N L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020.0 770.0 0 1 {name=l63 sig_type=std_logic lab=b1n}
C {lab_pin.sym} 980.0 800.0 0 0 {name=l64 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1020.0 830.0 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020.0 800.0 0 1 {name=l66 sig_type=std_logic lab=vss}
T {matches XB1P} 1160 790 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 960 0 0 {name=P1P L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020.0 990.0 0 1 {name=l67 sig_type=std_logic lab=b1p}
C {lab_pin.sym} 980.0 960.0 0 0 {name=l68 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1020.0 930.0 0 1 {name=l69 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1020.0 960.0 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {ties the off bit to its tank node} 1160 950 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1120 0 0 {name=P1N L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020.0 1150.0 0 1 {name=l71 sig_type=std_logic lab=b1n}
C {lab_pin.sym} 980.0 1120.0 0 0 {name=l72 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1020.0 1090.0 0 1 {name=l73 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1020.0 1120.0 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {matches XP1P} 1160 1110 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 1060 1280 0 0 {name=XD1A VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1020.0 1280.0 0 0 {name=l75 sig_type=std_logic lab=code1}
C {lab_pin.sym} 1100.0 1280.0 0 1 {name=l76 sig_type=std_logic lab=c1b}
T {pin buffer} 1160 1270 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_2.sym} 1060 1440 0 0 {name=XD1B VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1020.0 1440.0 0 0 {name=l77 sig_type=std_logic lab=c1b}
C {lab_pin.sym} 1100.0 1440.0 0 1 {name=l78 sig_type=std_logic lab=g1}
T {drives the switch gate} 1160 1430 0 0 0.25 0.25 {}
T {bank bit 2} 900 1620 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1720 0 0 {name=C2P model=cap_mim_m3_1 W=7.6 L=7.6 MF=4 spiceprefix=X}
C {lab_pin.sym} 1000.0 1690.0 0 0 {name=l79 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1000.0 1750.0 0 0 {name=l80 sig_type=std_logic lab=b2p}
T {four unit capacitors} 1160 1710 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1880 0 0 {name=C2N model=cap_mim_m3_1 W=7.6 L=7.6 MF=4 spiceprefix=X}
C {lab_pin.sym} 1000.0 1850.0 0 0 {name=l81 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1000.0 1910.0 0 0 {name=l82 sig_type=std_logic lab=b2n}
T {matches XC2P} 1160 1870 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 2040 0 0 {name=S2 L=0.15 W=64 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020.0 2010.0 0 1 {name=l83 sig_type=std_logic lab=b2p}
C {lab_pin.sym} 980.0 2040.0 0 0 {name=l84 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1020.0 2070.0 0 1 {name=l85 sig_type=std_logic lab=b2n}
C {lab_pin.sym} 1020.0 2040.0 0 1 {name=l86 sig_type=std_logic lab=vss}
T {four times bit 0} 1160 2030 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2200 0 0 {name=B2P L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020.0 2170.0 0 1 {name=l87 sig_type=std_logic lab=b2p}
C {lab_pin.sym} 980.0 2200.0 0 0 {name=l88 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1020.0 2230.0 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020.0 2200.0 0 1 {name=l90 sig_type=std_logic lab=vss}
T {weak pull-down} 1160 2190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2360 0 0 {name=B2N L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020.0 2330.0 0 1 {name=l91 sig_type=std_logic lab=b2n}
C {lab_pin.sym} 980.0 2360.0 0 0 {name=l92 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1020.0 2390.0 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020.0 2360.0 0 1 {name=l94 sig_type=std_logic lab=vss}
T {matches XB2P} 1160 2350 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2520 0 0 {name=P2P L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020.0 2550.0 0 1 {name=l95 sig_type=std_logic lab=b2p}
C {lab_pin.sym} 980.0 2520.0 0 0 {name=l96 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1020.0 2490.0 0 1 {name=l97 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1020.0 2520.0 0 1 {name=l98 sig_type=std_logic lab=vdd}
T {ties the off bit to its tank node} 1160 2510 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2680 0 0 {name=P2N L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020.0 2710.0 0 1 {name=l99 sig_type=std_logic lab=b2n}
C {lab_pin.sym} 980.0 2680.0 0 0 {name=l100 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1020.0 2650.0 0 1 {name=l101 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1020.0 2680.0 0 1 {name=l102 sig_type=std_logic lab=vdd}
T {matches XP2P} 1160 2670 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 1060 2840 0 0 {name=XD2A VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1020.0 2840.0 0 0 {name=l103 sig_type=std_logic lab=code2}
C {lab_pin.sym} 1100.0 2840.0 0 1 {name=l104 sig_type=std_logic lab=c2b}
T {pin buffer} 1160 2830 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_4.sym} 1060 3000 0 0 {name=XD2B VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1020.0 3000.0 0 0 {name=l105 sig_type=std_logic lab=c2b}
C {lab_pin.sym} 1100.0 3000.0 0 1 {name=l106 sig_type=std_logic lab=g2}
T {drives the switch gate} 1160 2990 0 0 0.25 0.25 {}
T {bank bit 3} 1800 60 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 160 0 0 {name=C3P model=cap_mim_m3_1 W=7.6 L=7.6 MF=8 spiceprefix=X}
C {lab_pin.sym} 1900.0 130.0 0 0 {name=l107 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1900.0 190.0 0 0 {name=l108 sig_type=std_logic lab=b3p}
T {eight unit capacitors} 2060 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 320 0 0 {name=C3N model=cap_mim_m3_1 W=7.6 L=7.6 MF=8 spiceprefix=X}
C {lab_pin.sym} 1900.0 290.0 0 0 {name=l109 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1900.0 350.0 0 0 {name=l110 sig_type=std_logic lab=b3n}
T {matches XC3P} 2060 310 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 480 0 0 {name=S3 L=0.15 W=128 nf=32 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920.0 450.0 0 1 {name=l111 sig_type=std_logic lab=b3p}
C {lab_pin.sym} 1880.0 480.0 0 0 {name=l112 sig_type=std_logic lab=g3}
C {lab_pin.sym} 1920.0 510.0 0 1 {name=l113 sig_type=std_logic lab=b3n}
C {lab_pin.sym} 1920.0 480.0 0 1 {name=l114 sig_type=std_logic lab=vss}
T {eight times bit 0} 2060 470 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 640 0 0 {name=B3P L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920.0 610.0 0 1 {name=l115 sig_type=std_logic lab=b3p}
C {lab_pin.sym} 1880.0 640.0 0 0 {name=l116 sig_type=std_logic lab=g3}
C {lab_pin.sym} 1920.0 670.0 0 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920.0 640.0 0 1 {name=l118 sig_type=std_logic lab=vss}
T {weak pull-down} 2060 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 800 0 0 {name=B3N L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920.0 770.0 0 1 {name=l119 sig_type=std_logic lab=b3n}
C {lab_pin.sym} 1880.0 800.0 0 0 {name=l120 sig_type=std_logic lab=g3}
C {lab_pin.sym} 1920.0 830.0 0 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920.0 800.0 0 1 {name=l122 sig_type=std_logic lab=vss}
T {matches XB3P} 2060 790 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 960 0 0 {name=P3P L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920.0 990.0 0 1 {name=l123 sig_type=std_logic lab=b3p}
C {lab_pin.sym} 1880.0 960.0 0 0 {name=l124 sig_type=std_logic lab=g3}
C {lab_pin.sym} 1920.0 930.0 0 1 {name=l125 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1920.0 960.0 0 1 {name=l126 sig_type=std_logic lab=vdd}
T {ties the off bit to its tank node} 2060 950 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1120 0 0 {name=P3N L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920.0 1150.0 0 1 {name=l127 sig_type=std_logic lab=b3n}
C {lab_pin.sym} 1880.0 1120.0 0 0 {name=l128 sig_type=std_logic lab=g3}
C {lab_pin.sym} 1920.0 1090.0 0 1 {name=l129 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1920.0 1120.0 0 1 {name=l130 sig_type=std_logic lab=vdd}
T {matches XP3P} 2060 1110 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 1960 1280 0 0 {name=XD3A VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1920.0 1280.0 0 0 {name=l131 sig_type=std_logic lab=code3}
C {lab_pin.sym} 2000.0 1280.0 0 1 {name=l132 sig_type=std_logic lab=c3b}
T {pin buffer} 2060 1270 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_4.sym} 1960 1440 0 0 {name=XD3B VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1920.0 1440.0 0 0 {name=l133 sig_type=std_logic lab=c3b}
C {lab_pin.sym} 2000.0 1440.0 0 1 {name=l134 sig_type=std_logic lab=g3}
T {drives the switch gate} 2060 1430 0 0 0.25 0.25 {}
T {start-up kick} 1800 1620 0 0 0.4 0.4 {}
C {sky130_stdcells/inv_1.sym} 1960 1720 0 0 {name=XK1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1920.0 1720.0 0 0 {name=l135 sig_type=std_logic lab=biasok}
C {lab_pin.sym} 2000.0 1720.0 0 1 {name=l136 sig_type=std_logic lab=kickb}
T {fires on the bias-good edge} 2060 1710 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 1960 1880 0 0 {name=XK2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1920.0 1880.0 0 0 {name=l137 sig_type=std_logic lab=kickb}
C {lab_pin.sym} 2000.0 1880.0 0 1 {name=l138 sig_type=std_logic lab=kick}
T {restores the polarity} 2060 1870 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 2040 0 0 {name=CK model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900.0 2010.0 0 0 {name=l139 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1900.0 2070.0 0 0 {name=l140 sig_type=std_logic lab=tp}
T {about 10 fF gives a few mV on TP only} 2060 2030 0 0 0.25 0.25 {}
