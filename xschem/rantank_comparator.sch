v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rantank_comparator.spice               Ready comparator with hysteresis} 0 -240 0 0 0.5 0.5 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=biasok}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vbcmp}
C {opin.sym} -400 160 0 0 {name=p5 lab=ready}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
T {input pair} 0 60 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 160 0 0 {name=MT L=0.5 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120.0 190.0 0 1 {name=l1 sig_type=std_logic lab=ct}
C {lab_pin.sym} 80.0 160.0 0 0 {name=l2 sig_type=std_logic lab=vbcmp}
C {lab_pin.sym} 120.0 130.0 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120.0 160.0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {20 uA, twice the bias diode} 260 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 320 0 0 {name=M1 L=0.5 W=32 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120.0 350.0 0 1 {name=l5 sig_type=std_logic lab=da}
C {lab_pin.sym} 80.0 320.0 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 120.0 290.0 0 1 {name=l7 sig_type=std_logic lab=ct}
C {lab_pin.sym} 120.0 320.0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {lvt keeps the tail in saturation, area for offset} 260 310 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 480 0 0 {name=M2 L=0.5 W=32 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120.0 510.0 0 1 {name=l9 sig_type=std_logic lab=db}
C {lab_pin.sym} 80.0 480.0 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 120.0 450.0 0 1 {name=l11 sig_type=std_logic lab=ct}
C {lab_pin.sym} 120.0 480.0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {matches XM1} 260 470 0 0 0.25 0.25 {}
T {hysteresis load} 0 660 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 760 0 0 {name=M3 L=1 W=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120.0 730.0 0 1 {name=l13 sig_type=std_logic lab=da}
C {lab_pin.sym} 80.0 760.0 0 0 {name=l14 sig_type=std_logic lab=da}
C {lab_pin.sym} 120.0 790.0 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120.0 760.0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {diode, four 1 um fingers} 260 750 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 920 0 0 {name=M4 L=1 W=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120.0 890.0 0 1 {name=l17 sig_type=std_logic lab=db}
C {lab_pin.sym} 80.0 920.0 0 0 {name=l18 sig_type=std_logic lab=db}
C {lab_pin.sym} 120.0 950.0 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120.0 920.0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {matches XM3} 260 910 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1080 0 0 {name=M5 L=1 W=6 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120.0 1050.0 0 1 {name=l21 sig_type=std_logic lab=da}
C {lab_pin.sym} 80.0 1080.0 0 0 {name=l22 sig_type=std_logic lab=db}
C {lab_pin.sym} 120.0 1110.0 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120.0 1080.0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {six fingers to four, trips at a 1.5 current ratio} 260 1070 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1240 0 0 {name=M6 L=1 W=6 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120.0 1210.0 0 1 {name=l25 sig_type=std_logic lab=db}
C {lab_pin.sym} 80.0 1240.0 0 0 {name=l26 sig_type=std_logic lab=da}
C {lab_pin.sym} 120.0 1270.0 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120.0 1240.0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {matches XM5} 260 1230 0 0 0.25 0.25 {}
T {output stage} 0 1420 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1520 0 0 {name=M9 L=1 W=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120.0 1490.0 0 1 {name=l29 sig_type=std_logic lab=dp}
C {lab_pin.sym} 80.0 1520.0 0 0 {name=l30 sig_type=std_logic lab=da}
C {lab_pin.sym} 120.0 1550.0 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120.0 1520.0 0 1 {name=l32 sig_type=std_logic lab=vss}
T {copy of the da diode} 260 1510 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1680 0 0 {name=M10 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120.0 1710.0 0 1 {name=l33 sig_type=std_logic lab=dp}
C {lab_pin.sym} 80.0 1680.0 0 0 {name=l34 sig_type=std_logic lab=dp}
C {lab_pin.sym} 120.0 1650.0 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120.0 1680.0 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {mirror load} 260 1670 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1840 0 0 {name=M11 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120.0 1870.0 0 1 {name=l37 sig_type=std_logic lab=o}
C {lab_pin.sym} 80.0 1840.0 0 0 {name=l38 sig_type=std_logic lab=dp}
C {lab_pin.sym} 120.0 1810.0 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120.0 1840.0 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {matches XM10} 260 1830 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2000 0 0 {name=M8 L=1 W=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120.0 1970.0 0 1 {name=l41 sig_type=std_logic lab=o}
C {lab_pin.sym} 80.0 2000.0 0 0 {name=l42 sig_type=std_logic lab=db}
C {lab_pin.sym} 120.0 2030.0 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120.0 2000.0 0 1 {name=l44 sig_type=std_logic lab=vss}
T {copy of the db diode} 260 1990 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2160 0 0 {name=MCL L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120.0 2190.0 0 1 {name=l45 sig_type=std_logic lab=o}
C {lab_pin.sym} 80.0 2160.0 0 0 {name=l46 sig_type=std_logic lab=biasok}
C {lab_pin.sym} 120.0 2130.0 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120.0 2160.0 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {holds the output off until bias-good} 260 2150 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 160 2320 0 0 {name=XI1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 120.0 2320.0 0 0 {name=l49 sig_type=std_logic lab=o}
C {lab_pin.sym} 200.0 2320.0 0 1 {name=l50 sig_type=std_logic lab=ob}
T {restores full swing} 260 2310 0 0 0.25 0.25 {}
C {sky130_stdcells/and2_2.sym} 160 2480 0 0 {name=XA1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 100.0 2460.0 0 0 {name=l51 sig_type=std_logic lab=ob}
C {lab_pin.sym} 100.0 2500.0 0 0 {name=l52 sig_type=std_logic lab=biasok}
C {lab_pin.sym} 220.0 2480.0 0 1 {name=l53 sig_type=std_logic lab=ready}
T {output clamp} 260 2470 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2640 0 0 {name=MRL L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120.0 2610.0 0 1 {name=l61 sig_type=std_logic lab=db}
C {lab_pin.sym} 80.0 2640.0 0 0 {name=l62 sig_type=std_logic lab=biasokb}
C {lab_pin.sym} 120.0 2670.0 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120.0 2640.0 0 1 {name=l64 sig_type=std_logic lab=vss}
T {clears the latch to not-ready while bias-good is low} 260 2630 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 160 2800 0 0 {name=XI2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 120.0 2800.0 0 0 {name=l65 sig_type=std_logic lab=biasok}
C {lab_pin.sym} 200.0 2800.0 0 1 {name=l66 sig_type=std_logic lab=biasokb}
T {latch reset phase} 260 2790 0 0 0.25 0.25 {}
