v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rantank_bias.spice                     Reference mirrors and bias-good} 0 -240 0 0 0.5 0.5 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=en}
C {ipin.sym} -400 40 0 0 {name=p2 lab=enb}
C {iopin.sym} -400 80 0 0 {name=p3 lab=iref}
C {opin.sym} -400 120 0 0 {name=p4 lab=vtail}
C {opin.sym} -400 160 0 0 {name=p5 lab=vbdet}
C {opin.sym} -400 200 0 0 {name=p6 lab=vbcmp}
C {opin.sym} -400 240 0 0 {name=p7 lab=biasok}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
T {reference diode behind its switch} 0 60 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 160 0 0 {name=MSW L=0.15 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120.0 130.0 0 1 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} 80.0 160.0 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 120.0 190.0 0 1 {name=l3 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 120.0 160.0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {standard threshold: IREF pin at VDD across it in power-down} 260 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 320 0 0 {name=MSP L=0.15 W=20 nf=2 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 120.0 350.0 0 1 {name=l5 sig_type=std_logic lab=iref}
C {lab_pin.sym} 80.0 320.0 0 0 {name=l6 sig_type=std_logic lab=enb}
C {lab_pin.sym} 120.0 290.0 0 1 {name=l7 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 120.0 320.0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {hvt PMOS half, the NMOS alone starves at ss and -40 C} 260 310 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 480 0 0 {name=MD L=0.5 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120.0 450.0 0 1 {name=l9 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 80.0 480.0 0 0 {name=l10 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 120.0 510.0 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120.0 480.0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {one tail finger at 100 uA} 260 470 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 640 0 0 {name=MDC L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120.0 610.0 0 1 {name=l13 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 80.0 640.0 0 0 {name=l14 sig_type=std_logic lab=enb}
C {lab_pin.sym} 120.0 670.0 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120.0 640.0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {tail gate to VSS in power-down} 260 630 0 0 0.25 0.25 {}
T {detector bias} 0 820 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 100 920 0 0 {name=RD W=1.41 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100.0 890.0 0 0 {name=l17 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 100.0 950.0 0 0 {name=l18 sig_type=std_logic lab=vbdet}
C {lab_pin.sym} 80.0 920.0 0 0 {name=l19 sig_type=std_logic lab=vss}
T {about 5 kohm keeps tail ripple off the detector} 260 910 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1080 0 0 {name=CD model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 100.0 1050.0 0 0 {name=l20 sig_type=std_logic lab=vbdet}
C {lab_pin.sym} 100.0 1110.0 0 0 {name=l21 sig_type=std_logic lab=vss}
T {0.2 pF, 1 ns with XRD} 260 1070 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1240 0 0 {name=MDD L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120.0 1210.0 0 1 {name=l22 sig_type=std_logic lab=vbdet}
C {lab_pin.sym} 80.0 1240.0 0 0 {name=l23 sig_type=std_logic lab=enb}
C {lab_pin.sym} 120.0 1270.0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120.0 1240.0 0 1 {name=l25 sig_type=std_logic lab=vss}
T {detector sinks off in power-down} 260 1230 0 0 0.25 0.25 {}
T {comparator PMOS bias} 0 1420 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1520 0 0 {name=MCN L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120.0 1490.0 0 1 {name=l26 sig_type=std_logic lab=pc}
C {lab_pin.sym} 80.0 1520.0 0 0 {name=l27 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 120.0 1550.0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120.0 1520.0 0 1 {name=l29 sig_type=std_logic lab=vss}
T {10 uA copy of the reference} 260 1510 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1680 0 0 {name=MCS L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120.0 1650.0 0 1 {name=l30 sig_type=std_logic lab=vbcmp}
C {lab_pin.sym} 80.0 1680.0 0 0 {name=l31 sig_type=std_logic lab=en}
C {lab_pin.sym} 120.0 1710.0 0 1 {name=l32 sig_type=std_logic lab=pc}
C {lab_pin.sym} 120.0 1680.0 0 1 {name=l33 sig_type=std_logic lab=vss}
T {cuts the copy in power-down} 260 1670 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1840 0 0 {name=MCP L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120.0 1870.0 0 1 {name=l34 sig_type=std_logic lab=vbcmp}
C {lab_pin.sym} 80.0 1840.0 0 0 {name=l35 sig_type=std_logic lab=vbcmp}
C {lab_pin.sym} 120.0 1810.0 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120.0 1840.0 0 1 {name=l37 sig_type=std_logic lab=vdd}
T {PMOS diode for the comparator tail} 260 1830 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2000 0 0 {name=MCU L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120.0 2030.0 0 1 {name=l38 sig_type=std_logic lab=vbcmp}
C {lab_pin.sym} 80.0 2000.0 0 0 {name=l39 sig_type=std_logic lab=en}
C {lab_pin.sym} 120.0 1970.0 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120.0 2000.0 0 1 {name=l41 sig_type=std_logic lab=vdd}
T {comparator tail off in power-down} 260 1990 0 0 0.25 0.25 {}
T {bias-good replica} 0 2180 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2280 0 0 {name=MR L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120.0 2250.0 0 1 {name=l42 sig_type=std_logic lab=rep}
C {lab_pin.sym} 80.0 2280.0 0 0 {name=l43 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 120.0 2310.0 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120.0 2280.0 0 1 {name=l45 sig_type=std_logic lab=vss}
T {tail replica, 10 uA when settled} 260 2270 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2440 0 0 {name=MRL L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120.0 2470.0 0 1 {name=l46 sig_type=std_logic lab=rep}
C {lab_pin.sym} 80.0 2440.0 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120.0 2410.0 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120.0 2440.0 0 1 {name=l49 sig_type=std_logic lab=vdd}
T {trips near half the settled replica current} 260 2430 0 0 0.25 0.25 {}
C {sky130_stdcells/nor2_1.sym} 160 2600 0 0 {name=XG1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 100.0 2580.0 0 0 {name=l50 sig_type=std_logic lab=rep}
C {lab_pin.sym} 100.0 2620.0 0 0 {name=l51 sig_type=std_logic lab=enb}
C {lab_pin.sym} 220.0 2600.0 0 1 {name=l52 sig_type=std_logic lab=biasok}
T {bias-good, forced low in power-down} 260 2590 0 0 0.25 0.25 {}
