v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rantank_buffer.sch                  LO buffer with duty-cycle loop} 0 -240 0 0 0.5 0.5 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=tp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=en}
C {ipin.sym} -400 80 0 0 {name=p3 lab=enb}
C {opin.sym} -400 160 0 0 {name=p5 lab=ck}
C {opin.sym} -400 120 0 0 {name=p4 lab=clk}
C {ipin.sym} -400 280 0 0 {name=p8 lab=gate}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
T {input coupling and bias} 0 60 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 160 0 0 {name=CC model=cap_mim_m3_1 W=5.3 L=5.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 130 0 0 {name=l1 sig_type=std_logic lab=xin}
C {lab_pin.sym} 100 190 0 0 {name=l2 sig_type=std_logic lab=tp}
T {60 fF, three quarters of the tank swing reach xin} 260 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 100 320 0 0 {name=RB W=0.69 L=10.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 290 0 0 {name=l3 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 100 350 0 0 {name=l4 sig_type=std_logic lab=xin}
C {lab_pin.sym} 80 320 0 0 {name=l5 sig_type=std_logic lab=vss}
T {5 kohm, bias pole above 300 MHz, far below the LO} 260 310 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 480 0 0 {name=MXL L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 450 0 1 {name=l6 sig_type=std_logic lab=xin}
C {lab_pin.sym} 80 480 0 0 {name=l7 sig_type=std_logic lab=enb}
C {lab_pin.sym} 120 510 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 480 0 1 {name=l9 sig_type=std_logic lab=vss}
T {input held low in power-down} 260 470 0 0 0.25 0.25 {}
T {input and sizing inverters} 0 660 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 760 0 0 {name=MN1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 730 0 1 {name=l10 sig_type=std_logic lab=out1}
C {lab_pin.sym} 80 760 0 0 {name=l11 sig_type=std_logic lab=xin}
C {lab_pin.sym} 120 790 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 760 0 1 {name=l13 sig_type=std_logic lab=vss}
T {lvt pair keeps gain for a 0.27 V swing at slow, 5 nA off at fast} 260 750 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 920 0 0 {name=MP1 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 950 0 1 {name=l14 sig_type=std_logic lab=out1}
C {lab_pin.sym} 80 920 0 0 {name=l15 sig_type=std_logic lab=xin}
C {lab_pin.sym} 120 890 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 920 0 1 {name=l17 sig_type=std_logic lab=vdd}
T {on in power-down, so lvt is allowed} 260 910 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1080 0 0 {name=MN2 L=0.15 W=0.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1050 0 1 {name=l18 sig_type=std_logic lab=out2}
C {lab_pin.sym} 80 1080 0 0 {name=l19 sig_type=std_logic lab=out1}
C {lab_pin.sym} 120 1110 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1080 0 1 {name=l21 sig_type=std_logic lab=vss}
T {light load on the input stage} 260 1070 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 1240 0 0 {name=MP2 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 120 1270 0 1 {name=l22 sig_type=std_logic lab=out2}
C {lab_pin.sym} 80 1240 0 0 {name=l23 sig_type=std_logic lab=out1}
C {lab_pin.sym} 120 1210 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 1240 0 1 {name=l25 sig_type=std_logic lab=vdd}
T {hvt: VDD across it in power-down, 4:1 for slow edges} 260 1230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1400 0 0 {name=MN3 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1370 0 1 {name=l26 sig_type=std_logic lab=out3}
C {lab_pin.sym} 80 1400 0 0 {name=l27 sig_type=std_logic lab=out2}
C {lab_pin.sym} 120 1430 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1400 0 1 {name=l29 sig_type=std_logic lab=vss}
T {fanout of about three} 260 1390 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1560 0 0 {name=MP3 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1590 0 1 {name=l30 sig_type=std_logic lab=out3}
C {lab_pin.sym} 80 1560 0 0 {name=l31 sig_type=std_logic lab=out2}
C {lab_pin.sym} 120 1530 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 1560 0 1 {name=l33 sig_type=std_logic lab=vdd}
T {on in power-down, so standard threshold} 260 1550 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1720 0 0 {name=MN4 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1690 0 1 {name=l34 sig_type=std_logic lab=ck}
C {lab_pin.sym} 80 1720 0 0 {name=l35 sig_type=std_logic lab=out3}
C {lab_pin.sym} 120 1750 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1720 0 1 {name=l37 sig_type=std_logic lab=vss}
T {drives the flip-flops, the latch and XMK1N} 260 1710 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 1880 0 0 {name=MP4 L=0.15 W=14 nf=4 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 120 1910 0 1 {name=l38 sig_type=std_logic lab=ck}
C {lab_pin.sym} 80 1880 0 0 {name=l39 sig_type=std_logic lab=out3}
C {lab_pin.sym} 120 1850 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 1880 0 1 {name=l41 sig_type=std_logic lab=vdd}
T {hvt: VDD across it in power-down} 260 1870 0 0 0.25 0.25 {}
T {clock path, free-running while enabled} 0 2060 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2160 0 0 {name=MK1N L=0.15 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2130 0 1 {name=l42 sig_type=std_logic lab=ckd1}
C {lab_pin.sym} 80 2160 0 0 {name=l43 sig_type=std_logic lab=ck}
C {lab_pin.sym} 120 2190 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 2160 0 1 {name=l45 sig_type=std_logic lab=vss}
T {small load on ck, fanout of about two} 260 2150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2320 0 0 {name=MK1P L=0.15 W=1.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2350 0 1 {name=l46 sig_type=std_logic lab=ckd1}
C {lab_pin.sym} 80 2320 0 0 {name=l47 sig_type=std_logic lab=ck}
C {lab_pin.sym} 120 2290 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 2320 0 1 {name=l49 sig_type=std_logic lab=vdd}
T {on in power-down, so standard threshold} 260 2310 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2480 0 0 {name=MK2N L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2450 0 1 {name=l50 sig_type=std_logic lab=ckd2}
C {lab_pin.sym} 80 2480 0 0 {name=l51 sig_type=std_logic lab=ckd1}
C {lab_pin.sym} 120 2510 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 2480 0 1 {name=l53 sig_type=std_logic lab=vss}
T {sized so CK runs near 50 %, whole CK pulses at 0.25 V per side} 260 2470 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 2640 0 0 {name=MK2P L=0.15 W=4.8 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 120 2670 0 1 {name=l54 sig_type=std_logic lab=ckd2}
C {lab_pin.sym} 80 2640 0 0 {name=l55 sig_type=std_logic lab=ckd1}
C {lab_pin.sym} 120 2610 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 2640 0 1 {name=l57 sig_type=std_logic lab=vdd}
T {hvt: VDD across it in power-down} 260 2630 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2800 0 0 {name=MK3N L=0.15 W=3.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2770 0 1 {name=l58 sig_type=std_logic lab=ckd3}
C {lab_pin.sym} 80 2800 0 0 {name=l59 sig_type=std_logic lab=ckd2}
C {lab_pin.sym} 120 2830 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 2800 0 1 {name=l61 sig_type=std_logic lab=vss}
T {drives the CLK stage and its replica, fanout of about three} 260 2790 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2960 0 0 {name=MK3P L=0.15 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2990 0 1 {name=l62 sig_type=std_logic lab=ckd3}
C {lab_pin.sym} 80 2960 0 0 {name=l63 sig_type=std_logic lab=ckd2}
C {lab_pin.sym} 120 2930 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 2960 0 1 {name=l65 sig_type=std_logic lab=vdd}
T {on in power-down, so standard threshold} 260 2950 0 0 0.25 0.25 {}
T {gated CLK stage} 0 3140 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 3240 0 0 {name=MON L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 3210 0 1 {name=l66 sig_type=std_logic lab=clk}
C {lab_pin.sym} 80 3240 0 0 {name=l67 sig_type=std_logic lab=ckd3}
C {lab_pin.sym} 120 3270 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 3240 0 1 {name=l69 sig_type=std_logic lab=vss}
T {weak like the pull-up path, so the average of CLK tracks its duty} 260 3230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 3400 0 0 {name=MOP L=0.15 W=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 3430 0 1 {name=l70 sig_type=std_logic lab=clk}
C {lab_pin.sym} 80 3400 0 0 {name=l71 sig_type=std_logic lab=ckd3}
C {lab_pin.sym} 120 3370 0 1 {name=l72 sig_type=std_logic lab=hc}
C {lab_pin.sym} 120 3400 0 1 {name=l73 sig_type=std_logic lab=vdd}
T {standard threshold behind XMOH, fast edges at slow} 260 3390 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 3560 0 0 {name=MOH L=0.15 W=60 nf=6 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 120 3590 0 1 {name=l74 sig_type=std_logic lab=hc}
C {lab_pin.sym} 80 3560 0 0 {name=l75 sig_type=std_logic lab=gdb}
C {lab_pin.sym} 120 3530 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 3560 0 1 {name=l77 sig_type=std_logic lab=vdd}
T {hvt header, off in power-down, wide so CLK rises near VDD} 260 3550 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 3720 0 0 {name=MOL L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 3690 0 1 {name=l78 sig_type=std_logic lab=clk}
C {lab_pin.sym} 80 3720 0 0 {name=l79 sig_type=std_logic lab=gdb}
C {lab_pin.sym} 120 3750 0 1 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 3720 0 1 {name=l81 sig_type=std_logic lab=vss}
T {holds CLK low while the gate is closed} 260 3710 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 3880 0 0 {name=MOC L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 3850 0 1 {name=l82 sig_type=std_logic lab=hc}
C {lab_pin.sym} 80 3880 0 0 {name=l83 sig_type=std_logic lab=gdb}
C {lab_pin.sym} 120 3910 0 1 {name=lk1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 3880 0 1 {name=lk2 sig_type=std_logic lab=vss}
T {header node held low while the gate is closed} 260 3870 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 4040 0 0 {name=MGN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 4010 0 1 {name=lk3 sig_type=std_logic lab=gdb}
C {lab_pin.sym} 80 4040 0 0 {name=lk4 sig_type=std_logic lab=gate}
C {lab_pin.sym} 120 4070 0 1 {name=lk5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 4040 0 1 {name=lk6 sig_type=std_logic lab=vss}
T {opens the header while ckd3 is high, so the first pulse is whole} 260 4030 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 4200 0 0 {name=MGP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 4230 0 1 {name=lk7 sig_type=std_logic lab=gdb}
C {lab_pin.sym} 80 4200 0 0 {name=lk8 sig_type=std_logic lab=gate}
C {lab_pin.sym} 120 4170 0 1 {name=lk9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 4200 0 1 {name=lk10 sig_type=std_logic lab=vdd}
T {on in power-down, so standard threshold} 260 4190 0 0 0.25 0.25 {}
T {CLK stage replica} 0 4380 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 4480 0 0 {name=MRN L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 4450 0 1 {name=lk11 sig_type=std_logic lab=rep}
C {lab_pin.sym} 80 4480 0 0 {name=lk12 sig_type=std_logic lab=ckd3}
C {lab_pin.sym} 120 4510 0 1 {name=lk13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 4480 0 1 {name=lk14 sig_type=std_logic lab=vss}
T {copy of XMON on the same ckd3} 260 4470 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 4640 0 0 {name=MRP L=0.15 W=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 4670 0 1 {name=lk15 sig_type=std_logic lab=rep}
C {lab_pin.sym} 80 4640 0 0 {name=lk16 sig_type=std_logic lab=ckd3}
C {lab_pin.sym} 120 4610 0 1 {name=lk17 sig_type=std_logic lab=hr}
C {lab_pin.sym} 120 4640 0 1 {name=lk18 sig_type=std_logic lab=vdd}
T {copy of XMOP} 260 4630 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 4800 0 0 {name=MRH L=0.15 W=60 nf=6 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 120 4830 0 1 {name=lk19 sig_type=std_logic lab=hr}
C {lab_pin.sym} 80 4800 0 0 {name=lk20 sig_type=std_logic lab=roff}
C {lab_pin.sym} 120 4770 0 1 {name=lk21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 4800 0 1 {name=lk22 sig_type=std_logic lab=vdd}
T {copy of XMOH, stops the replica once CLK runs} 260 4790 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 4960 0 0 {name=MRL L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 4930 0 1 {name=lk23 sig_type=std_logic lab=rep}
C {lab_pin.sym} 80 4960 0 0 {name=lk24 sig_type=std_logic lab=roff}
C {lab_pin.sym} 120 4990 0 1 {name=lk25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 4960 0 1 {name=lk26 sig_type=std_logic lab=vss}
T {copy of XMOL} 260 4950 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 5120 0 0 {name=MRC L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 5090 0 1 {name=lk27 sig_type=std_logic lab=hr}
C {lab_pin.sym} 80 5120 0 0 {name=lk28 sig_type=std_logic lab=roff}
C {lab_pin.sym} 120 5150 0 1 {name=lk29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 5120 0 1 {name=lk30 sig_type=std_logic lab=vss}
T {copy of XMOC} 260 5110 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 5280 0 0 {name=CRL model=cap_mim_m3_1 W=5.3 L=5.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 5250 0 0 {name=lk31 sig_type=std_logic lab=rep}
C {lab_pin.sym} 100 5310 0 0 {name=lk32 sig_type=std_logic lab=vss}
T {60 fF, the 50 fF load and the 10 fF wire on CLK} 260 5270 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 5440 0 0 {name=MQNA L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 5410 0 1 {name=lk33 sig_type=std_logic lab=roff}
C {lab_pin.sym} 80 5440 0 0 {name=lk34 sig_type=std_logic lab=en}
C {lab_pin.sym} 120 5470 0 1 {name=lk35 sig_type=std_logic lab=qa}
C {lab_pin.sym} 120 5440 0 1 {name=lk36 sig_type=std_logic lab=vss}
T {replica runs while enabled with the gate closed} 260 5430 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 5600 0 0 {name=MQNB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 5570 0 1 {name=lk37 sig_type=std_logic lab=qa}
C {lab_pin.sym} 80 5600 0 0 {name=lk38 sig_type=std_logic lab=selb}
C {lab_pin.sym} 120 5630 0 1 {name=lk39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 5600 0 1 {name=lk40 sig_type=std_logic lab=vss}
T {selb is high while the gate is closed} 260 5590 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 5760 0 0 {name=MQPA L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 5790 0 1 {name=lk41 sig_type=std_logic lab=roff}
C {lab_pin.sym} 80 5760 0 0 {name=lk42 sig_type=std_logic lab=en}
C {lab_pin.sym} 120 5730 0 1 {name=lk43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 5760 0 1 {name=lk44 sig_type=std_logic lab=vdd}
T {on in power-down, so standard threshold} 260 5750 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 5920 0 0 {name=MQPB L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 5950 0 1 {name=lk45 sig_type=std_logic lab=roff}
C {lab_pin.sym} 80 5920 0 0 {name=lk46 sig_type=std_logic lab=selb}
C {lab_pin.sym} 120 5890 0 1 {name=lk47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 5920 0 1 {name=lk48 sig_type=std_logic lab=vdd}
T {no voltage across it in power-down, roff is high} 260 5910 0 0 0.25 0.25 {}
T {duty average and reference} 900 60 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 1000 160 0 0 {name=RA W=0.69 L=21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 130 0 0 {name=l84 sig_type=std_logic lab=arep}
C {lab_pin.sym} 1000 190 0 0 {name=l85 sig_type=std_logic lab=vavg}
C {lab_pin.sym} 980 160 0 0 {name=l86 sig_type=std_logic lab=vss}
T {10 kohm from the replica, ripple within the OTA input range} 1160 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 320 0 0 {name=CA model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 290 0 0 {name=l87 sig_type=std_logic lab=vavg}
C {lab_pin.sym} 1000 350 0 0 {name=l88 sig_type=std_logic lab=vss}
T {30 fF, averaging pole near 450 MHz} 1160 310 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1000 480 0 0 {name=RR1 W=0.69 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 450 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 510 0 0 {name=l90 sig_type=std_logic lab=vref}
C {lab_pin.sym} 980 480 0 0 {name=l91 sig_type=std_logic lab=vss}
T {140 kohm, matches XRR2} 1160 470 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1000 640 0 0 {name=RR2 W=0.69 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 610 0 0 {name=l92 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1000 670 0 0 {name=l93 sig_type=std_logic lab=rd}
C {lab_pin.sym} 980 640 0 0 {name=l94 sig_type=std_logic lab=vss}
T {half supply, 6 uA} 1160 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MRS L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l95 sig_type=std_logic lab=rd}
C {lab_pin.sym} 980 800 0 0 {name=l96 sig_type=std_logic lab=en}
C {lab_pin.sym} 1020 830 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 800 0 1 {name=l98 sig_type=std_logic lab=vss}
T {divider cut in power-down, 0.1 % of its resistance} 1160 790 0 0 0.25 0.25 {}
T {integrator} 900 980 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 1080 0 0 {name=MH L=0.15 W=6 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1020 1110 0 1 {name=l99 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 980 1080 0 0 {name=l100 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1020 1050 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 1080 0 1 {name=l102 sig_type=std_logic lab=vdd}
T {hvt header, wide for the trip-point copy} 1160 1070 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1240 0 0 {name=MHL L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1210 0 1 {name=l103 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 980 1240 0 0 {name=l104 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1020 1270 0 1 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1240 0 1 {name=l106 sig_type=std_logic lab=vss}
T {local supply held low in power-down} 1160 1230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1400 0 0 {name=M1 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 1 {name=l107 sig_type=std_logic lab=da}
C {lab_pin.sym} 980 1400 0 0 {name=l108 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1020 1430 0 1 {name=l109 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1020 1400 0 1 {name=l110 sig_type=std_logic lab=vss}
T {lvt keeps the tail resistors in headroom at slow} 1160 1390 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1560 0 0 {name=M2 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1530 0 1 {name=l111 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 980 1560 0 0 {name=l112 sig_type=std_logic lab=vavg}
C {lab_pin.sym} 1020 1590 0 1 {name=l113 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1020 1560 0 1 {name=l114 sig_type=std_logic lab=vss}
T {matches XM1} 1160 1550 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1000 1720 0 0 {name=RTA W=0.69 L=152 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1690 0 0 {name=l115 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1000 1750 0 0 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1720 0 0 {name=l117 sig_type=std_logic lab=vss}
T {72 kohm tail, gm near 12 uS, keeps the loop stable at 0.25 V per side} 1160 1710 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1000 1880 0 0 {name=RTB W=0.69 L=152 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1850 0 0 {name=l118 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1000 1910 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1880 0 0 {name=l120 sig_type=std_logic lab=vss}
T {matches XRTA} 1160 1870 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 2040 0 0 {name=M3 L=2 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 2070 0 1 {name=l121 sig_type=std_logic lab=da}
C {lab_pin.sym} 980 2040 0 0 {name=l122 sig_type=std_logic lab=da}
C {lab_pin.sym} 1020 2010 0 1 {name=l123 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1020 2040 0 1 {name=l124 sig_type=std_logic lab=vdda}
T {lvt for headroom, L=2 for output resistance} 1160 2030 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 2200 0 0 {name=M4 L=2 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 2230 0 1 {name=l125 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 980 2200 0 0 {name=l126 sig_type=std_logic lab=da}
C {lab_pin.sym} 1020 2170 0 1 {name=l127 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1020 2200 0 1 {name=l128 sig_type=std_logic lab=vdda}
T {matches XM3} 1160 2190 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 2360 0 0 {name=CI model=cap_mim_m3_1 W=12.1 L=12.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 2330 0 0 {name=l129 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 1000 2390 0 0 {name=l130 sig_type=std_logic lab=vss}
T {300 fF, 60 degrees of margin at slow with a 0.35 V tank} 1160 2350 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2520 0 0 {name=MIL L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2490 0 1 {name=l131 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 980 2520 0 0 {name=l132 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1020 2550 0 1 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 2520 0 1 {name=l134 sig_type=std_logic lab=vss}
T {integrator held low in power-down} 1160 2510 0 0 0.25 0.25 {}
T {start-up precharge} 1800 60 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 1900 160 0 0 {name=RST W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 130 0 0 {name=l135 sig_type=std_logic lab=en}
C {lab_pin.sym} 1900 190 0 0 {name=l136 sig_type=std_logic lab=ed}
C {lab_pin.sym} 1880 160 0 0 {name=l137 sig_type=std_logic lab=vss}
T {200 kohm, with XCST a precharge of about 14 ns} 2060 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 320 0 0 {name=CST model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 290 0 0 {name=l138 sig_type=std_logic lab=ed}
C {lab_pin.sym} 1900 350 0 0 {name=l139 sig_type=std_logic lab=vss}
T {100 fF} 2060 310 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 1960 480 0 0 {name=XIST VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1920 480 0 0 {name=l140 sig_type=std_logic lab=ed}
C {lab_pin.sym} 2000 480 0 1 {name=l141 sig_type=std_logic lab=st}
T {precharge phase, high in power-down} 2060 470 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 640 0 0 {name=MSW L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 610 0 1 {name=l142 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 1880 640 0 0 {name=l143 sig_type=std_logic lab=st}
C {lab_pin.sym} 1920 670 0 1 {name=l144 sig_type=std_logic lab=vm}
C {lab_pin.sym} 1920 640 0 1 {name=l145 sig_type=std_logic lab=vss}
T {ties the integrator to the trip point during the precharge} 2060 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 800 0 0 {name=MVN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 770 0 1 {name=l146 sig_type=std_logic lab=vm}
C {lab_pin.sym} 1880 800 0 0 {name=l147 sig_type=std_logic lab=vm}
C {lab_pin.sym} 1920 830 0 1 {name=l148 sig_type=std_logic lab=fz}
C {lab_pin.sym} 1920 800 0 1 {name=l149 sig_type=std_logic lab=vss}
T {half of XMN1, input tied to output} 2060 790 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 960 0 0 {name=MVP L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 990 0 1 {name=l150 sig_type=std_logic lab=vm}
C {lab_pin.sym} 1880 960 0 0 {name=l151 sig_type=std_logic lab=vm}
C {lab_pin.sym} 1920 930 0 1 {name=l152 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1920 960 0 1 {name=l153 sig_type=std_logic lab=vdda}
T {half of XMP1} 2060 950 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1120 0 0 {name=MVF L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1090 0 1 {name=l154 sig_type=std_logic lab=fz}
C {lab_pin.sym} 1880 1120 0 0 {name=l155 sig_type=std_logic lab=st}
C {lab_pin.sym} 1920 1150 0 1 {name=l156 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 1120 0 1 {name=l157 sig_type=std_logic lab=vss}
T {turns the trip-point copy off after the precharge} 2060 1110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1280 0 0 {name=MSC L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1250 0 1 {name=l158 sig_type=std_logic lab=ed}
C {lab_pin.sym} 1880 1280 0 0 {name=l159 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1920 1310 0 1 {name=l160 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 1280 0 1 {name=l161 sig_type=std_logic lab=vss}
T {timer cleared in power-down, so a short sleep still gets the whole precharge} 2060 1270 0 0 0.25 0.25 {}
T {loop input select} 2700 60 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 2800 160 0 0 {name=RAC W=0.69 L=21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 130 0 0 {name=ls1 sig_type=std_logic lab=aclk}
C {lab_pin.sym} 2800 190 0 0 {name=ls2 sig_type=std_logic lab=vavg}
C {lab_pin.sym} 2780 160 0 0 {name=ls3 sig_type=std_logic lab=vss}
T {matches XRA, from CLK once the gate is open} 2960 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 320 0 0 {name=MSRN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 290 0 1 {name=ls4 sig_type=std_logic lab=rep}
C {lab_pin.sym} 2780 320 0 0 {name=ls5 sig_type=std_logic lab=selb}
C {lab_pin.sym} 2820 350 0 1 {name=ls6 sig_type=std_logic lab=arep}
C {lab_pin.sym} 2820 320 0 1 {name=ls7 sig_type=std_logic lab=vss}
T {replica in while the gate is closed} 2960 310 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 480 0 0 {name=MSRP L=0.15 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 510 0 1 {name=ls8 sig_type=std_logic lab=rep}
C {lab_pin.sym} 2780 480 0 0 {name=ls9 sig_type=std_logic lab=sel}
C {lab_pin.sym} 2820 450 0 1 {name=ls10 sig_type=std_logic lab=arep}
C {lab_pin.sym} 2820 480 0 1 {name=ls11 sig_type=std_logic lab=vdd}
T {wider, the PMOS passes the high rail} 2960 470 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 640 0 0 {name=MSCN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 610 0 1 {name=ls12 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2780 640 0 0 {name=ls13 sig_type=std_logic lab=sel}
C {lab_pin.sym} 2820 670 0 1 {name=ls14 sig_type=std_logic lab=aclk}
C {lab_pin.sym} 2820 640 0 1 {name=ls15 sig_type=std_logic lab=vss}
T {CLK in, so the gate stages are inside the loop} 2960 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 800 0 0 {name=MSCP L=0.15 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 830 0 1 {name=ls16 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2780 800 0 0 {name=ls17 sig_type=std_logic lab=selb}
C {lab_pin.sym} 2820 770 0 1 {name=ls18 sig_type=std_logic lab=aclk}
C {lab_pin.sym} 2820 800 0 1 {name=ls19 sig_type=std_logic lab=vdd}
T {matches XMSRP} 2960 790 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 2860 960 0 0 {name=XSL1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2820 960 0 0 {name=ls20 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2900 960 0 1 {name=ls21 sig_type=std_logic lab=selb}
T {one small load on the latch output} 2960 950 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 2860 1120 0 0 {name=XSL2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2820 1120 0 0 {name=ls22 sig_type=std_logic lab=selb}
C {lab_pin.sym} 2900 1120 0 1 {name=ls23 sig_type=std_logic lab=sel}
T {hvt PMOS of the kit cell, off in power-down} 2960 1110 0 0 0.25 0.25 {}
