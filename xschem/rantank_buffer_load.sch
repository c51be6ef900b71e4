v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rantank_buffer_load.sch             Buffer input stage on TN} 0 -240 0 0 0.5 0.5 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=tn}
C {ipin.sym} -400 40 0 0 {name=p2 lab=en}
C {ipin.sym} -400 80 0 0 {name=p3 lab=enb}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
T {input coupling and bias} 0 60 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 160 0 0 {name=CC model=cap_mim_m3_1 W=5.3 L=5.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 130 0 0 {name=l1 sig_type=std_logic lab=xin}
C {lab_pin.sym} 100 190 0 0 {name=l2 sig_type=std_logic lab=tn}
T {same as the buffer on TP} 260 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 100 320 0 0 {name=RB W=0.69 L=10.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 290 0 0 {name=l3 sig_type=std_logic lab=vbl}
C {lab_pin.sym} 100 350 0 0 {name=l4 sig_type=std_logic lab=xin}
C {lab_pin.sym} 80 320 0 0 {name=l5 sig_type=std_logic lab=vss}
T {same as the buffer} 260 310 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 480 0 0 {name=MXL L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 450 0 1 {name=l6 sig_type=std_logic lab=xin}
C {lab_pin.sym} 80 480 0 0 {name=l7 sig_type=std_logic lab=enb}
C {lab_pin.sym} 120 510 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 480 0 1 {name=l9 sig_type=std_logic lab=vss}
T {input held low in power-down} 260 470 0 0 0.25 0.25 {}
T {input inverter and its load} 0 660 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 760 0 0 {name=MN1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 730 0 1 {name=l10 sig_type=std_logic lab=out1}
C {lab_pin.sym} 80 760 0 0 {name=l11 sig_type=std_logic lab=xin}
C {lab_pin.sym} 120 790 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 760 0 1 {name=l13 sig_type=std_logic lab=vss}
T {same as the buffer} 260 750 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 920 0 0 {name=MP1 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 950 0 1 {name=l14 sig_type=std_logic lab=out1}
C {lab_pin.sym} 80 920 0 0 {name=l15 sig_type=std_logic lab=xin}
C {lab_pin.sym} 120 890 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 920 0 1 {name=l17 sig_type=std_logic lab=vdd}
T {same as the buffer} 260 910 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1080 0 0 {name=MN2 L=0.15 W=0.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1050 0 1 {name=l18 sig_type=std_logic lab=out2}
C {lab_pin.sym} 80 1080 0 0 {name=l19 sig_type=std_logic lab=out1}
C {lab_pin.sym} 120 1110 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1080 0 1 {name=l21 sig_type=std_logic lab=vss}
T {gives the buffer's second-stage load} 260 1070 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 1240 0 0 {name=MP2 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 120 1270 0 1 {name=l22 sig_type=std_logic lab=out2}
C {lab_pin.sym} 80 1240 0 0 {name=l23 sig_type=std_logic lab=out1}
C {lab_pin.sym} 120 1210 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 1240 0 1 {name=l25 sig_type=std_logic lab=vdd}
T {hvt: VDD across it in power-down} 260 1230 0 0 0.25 0.25 {}
T {self-bias} 0 1420 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1520 0 0 {name=MSN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1490 0 1 {name=l26 sig_type=std_logic lab=out1}
C {lab_pin.sym} 80 1520 0 0 {name=l27 sig_type=std_logic lab=en}
C {lab_pin.sym} 120 1550 0 1 {name=l28 sig_type=std_logic lab=sw}
C {lab_pin.sym} 120 1520 0 1 {name=l29 sig_type=std_logic lab=vss}
T {opens the bias path in power-down} 260 1510 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 1680 0 0 {name=MSP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 120 1710 0 1 {name=l30 sig_type=std_logic lab=out1}
C {lab_pin.sym} 80 1680 0 0 {name=l31 sig_type=std_logic lab=enb}
C {lab_pin.sym} 120 1650 0 1 {name=l32 sig_type=std_logic lab=sw}
C {lab_pin.sym} 120 1680 0 1 {name=l33 sig_type=std_logic lab=vdd}
T {hvt: VDD across it in power-down} 260 1670 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 100 1840 0 0 {name=RF W=0.69 L=107 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 1810 0 0 {name=l34 sig_type=std_logic lab=sw}
C {lab_pin.sym} 100 1870 0 0 {name=l35 sig_type=std_logic lab=vbl}
C {lab_pin.sym} 80 1840 0 0 {name=l36 sig_type=std_logic lab=vss}
T {50 kohm, with XCB a 5 ns mean of the output} 260 1830 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 2000 0 0 {name=CB model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 1970 0 0 {name=l37 sig_type=std_logic lab=vbl}
C {lab_pin.sym} 100 2030 0 0 {name=l38 sig_type=std_logic lab=vss}
T {100 fF, holds XRB at AC ground as in the buffer} 260 1990 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2160 0 0 {name=MBL L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2130 0 1 {name=l39 sig_type=std_logic lab=vbl}
C {lab_pin.sym} 80 2160 0 0 {name=l40 sig_type=std_logic lab=enb}
C {lab_pin.sym} 120 2190 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 2160 0 1 {name=l42 sig_type=std_logic lab=vss}
T {bias held low in power-down} 260 2150 0 0 0.25 0.25 {}
