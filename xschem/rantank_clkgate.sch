v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rantank_clkgate.sch                 Retimed, latch-gated LO clock} 0 -240 0 0 0.5 0.5 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ck}
C {ipin.sym} -400 40 0 0 {name=p2 lab=gate_en}
C {ipin.sym} -400 80 0 0 {name=p3 lab=en}
C {ipin.sym} -400 120 0 0 {name=p4 lab=enb}
C {ipin.sym} -400 160 0 0 {name=p5 lab=clk}
C {opin.sym} -400 280 0 0 {name=p8 lab=gate}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
T {first retiming flip-flop} 0 60 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 160 0 0 {name=M1BN L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120.0 130.0 0 1 {name=l1 sig_type=std_logic lab=ckb1}
C {lab_pin.sym} 80.0 160.0 0 0 {name=l2 sig_type=std_logic lab=ck}
C {lab_pin.sym} 120.0 190.0 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120.0 160.0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {local inverter keeps the ck to ckb skew short} 260 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 320 0 0 {name=M1BP L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120.0 350.0 0 1 {name=l5 sig_type=std_logic lab=ckb1}
C {lab_pin.sym} 80.0 320.0 0 0 {name=l6 sig_type=std_logic lab=ck}
C {lab_pin.sym} 120.0 290.0 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120.0 320.0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {high in power-down, so standard Vt} 260 310 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 480 0 0 {name=M1IN L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120.0 450.0 0 1 {name=l9 sig_type=std_logic lab=gate_en}
C {lab_pin.sym} 80.0 480.0 0 0 {name=l10 sig_type=std_logic lab=ckb1}
C {lab_pin.sym} 120.0 510.0 0 1 {name=l11 sig_type=std_logic lab=m1}
C {lab_pin.sym} 120.0 480.0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {master input, open while ck is low} 260 470 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 640 0 0 {name=M1IP L=0.15 W=0.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120.0 670.0 0 1 {name=l13 sig_type=std_logic lab=gate_en}
C {lab_pin.sym} 80.0 640.0 0 0 {name=l14 sig_type=std_logic lab=ck}
C {lab_pin.sym} 120.0 610.0 0 1 {name=l15 sig_type=std_logic lab=m1}
C {lab_pin.sym} 120.0 640.0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {pairs with the NMOS above} 260 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 800 0 0 {name=M1MN L=0.15 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120.0 770.0 0 1 {name=l17 sig_type=std_logic lab=mb1}
C {lab_pin.sym} 80.0 800.0 0 0 {name=l18 sig_type=std_logic lab=m1}
C {lab_pin.sym} 120.0 830.0 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120.0 800.0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {drives the slave input} 260 790 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 960 0 0 {name=M1MP L=0.15 W=1.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120.0 990.0 0 1 {name=l21 sig_type=std_logic lab=mb1}
C {lab_pin.sym} 80.0 960.0 0 0 {name=l22 sig_type=std_logic lab=m1}
C {lab_pin.sym} 120.0 930.0 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120.0 960.0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {high in power-down, so standard Vt} 260 950 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1120 0 0 {name=M1FN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120.0 1090.0 0 1 {name=l25 sig_type=std_logic lab=fm1}
C {lab_pin.sym} 80.0 1120.0 0 0 {name=l26 sig_type=std_logic lab=mb1}
C {lab_pin.sym} 120.0 1150.0 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120.0 1120.0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {master keeper, minimum} 260 1110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 1280 0 0 {name=M1FP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 120.0 1310.0 0 1 {name=l29 sig_type=std_logic lab=fm1}
C {lab_pin.sym} 80.0 1280.0 0 0 {name=l30 sig_type=std_logic lab=mb1}
C {lab_pin.sym} 120.0 1250.0 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120.0 1280.0 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {hvt: VDD across it in power-down} 260 1270 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1440 0 0 {name=M1KN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120.0 1410.0 0 1 {name=l33 sig_type=std_logic lab=fm1}
C {lab_pin.sym} 80.0 1440.0 0 0 {name=l34 sig_type=std_logic lab=ck}
C {lab_pin.sym} 120.0 1470.0 0 1 {name=l35 sig_type=std_logic lab=m1}
C {lab_pin.sym} 120.0 1440.0 0 1 {name=l36 sig_type=std_logic lab=vss}
T {keeper pass, open while ck is high} 260 1430 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1600 0 0 {name=M1KP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120.0 1630.0 0 1 {name=l37 sig_type=std_logic lab=fm1}
C {lab_pin.sym} 80.0 1600.0 0 0 {name=l38 sig_type=std_logic lab=ckb1}
C {lab_pin.sym} 120.0 1570.0 0 1 {name=l39 sig_type=std_logic lab=m1}
C {lab_pin.sym} 120.0 1600.0 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {pairs with the NMOS above} 260 1590 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1760 0 0 {name=M1CL L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120.0 1730.0 0 1 {name=l41 sig_type=std_logic lab=m1}
C {lab_pin.sym} 80.0 1760.0 0 0 {name=l42 sig_type=std_logic lab=enb}
C {lab_pin.sym} 120.0 1790.0 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120.0 1760.0 0 1 {name=l44 sig_type=std_logic lab=vss}
T {clears the master while en is low} 260 1750 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1920 0 0 {name=M1SN L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120.0 1890.0 0 1 {name=l45 sig_type=std_logic lab=mb1}
C {lab_pin.sym} 80.0 1920.0 0 0 {name=l46 sig_type=std_logic lab=ck}
C {lab_pin.sym} 120.0 1950.0 0 1 {name=l47 sig_type=std_logic lab=s1}
C {lab_pin.sym} 120.0 1920.0 0 1 {name=l48 sig_type=std_logic lab=vss}
T {slave input, open while ck is high} 260 1910 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2080 0 0 {name=M1SP L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120.0 2110.0 0 1 {name=l49 sig_type=std_logic lab=mb1}
C {lab_pin.sym} 80.0 2080.0 0 0 {name=l50 sig_type=std_logic lab=ckb1}
C {lab_pin.sym} 120.0 2050.0 0 1 {name=l51 sig_type=std_logic lab=s1}
C {lab_pin.sym} 120.0 2080.0 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {pairs with the NMOS above} 260 2070 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2240 0 0 {name=M1QN L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120.0 2210.0 0 1 {name=l53 sig_type=std_logic lab=q1}
C {lab_pin.sym} 80.0 2240.0 0 0 {name=l54 sig_type=std_logic lab=s1}
C {lab_pin.sym} 120.0 2270.0 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120.0 2240.0 0 1 {name=l56 sig_type=std_logic lab=vss}
T {sized at slow for clock to Q} 260 2230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 2400 0 0 {name=M1QP L=0.15 W=1.6 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 120.0 2430.0 0 1 {name=l57 sig_type=std_logic lab=q1}
C {lab_pin.sym} 80.0 2400.0 0 0 {name=l58 sig_type=std_logic lab=s1}
C {lab_pin.sym} 120.0 2370.0 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120.0 2400.0 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {hvt: Q is low in power-down} 260 2390 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2560 0 0 {name=M1GN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120.0 2530.0 0 1 {name=l61 sig_type=std_logic lab=fs1}
C {lab_pin.sym} 80.0 2560.0 0 0 {name=l62 sig_type=std_logic lab=q1}
C {lab_pin.sym} 120.0 2590.0 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120.0 2560.0 0 1 {name=l64 sig_type=std_logic lab=vss}
T {slave keeper, minimum} 260 2550 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2720 0 0 {name=M1GP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120.0 2750.0 0 1 {name=l65 sig_type=std_logic lab=fs1}
C {lab_pin.sym} 80.0 2720.0 0 0 {name=l66 sig_type=std_logic lab=q1}
C {lab_pin.sym} 120.0 2690.0 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120.0 2720.0 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {high in power-down, so standard Vt} 260 2710 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2880 0 0 {name=M1HN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120.0 2850.0 0 1 {name=l69 sig_type=std_logic lab=fs1}
C {lab_pin.sym} 80.0 2880.0 0 0 {name=l70 sig_type=std_logic lab=ckb1}
C {lab_pin.sym} 120.0 2910.0 0 1 {name=l71 sig_type=std_logic lab=s1}
C {lab_pin.sym} 120.0 2880.0 0 1 {name=l72 sig_type=std_logic lab=vss}
T {keeper pass, open while ck is low} 260 2870 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 3040 0 0 {name=M1HP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120.0 3070.0 0 1 {name=l73 sig_type=std_logic lab=fs1}
C {lab_pin.sym} 80.0 3040.0 0 0 {name=l74 sig_type=std_logic lab=ck}
C {lab_pin.sym} 120.0 3010.0 0 1 {name=l75 sig_type=std_logic lab=s1}
C {lab_pin.sym} 120.0 3040.0 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {pairs with the NMOS above} 260 3030 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 3200 0 0 {name=M1CQ L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120.0 3170.0 0 1 {name=l77 sig_type=std_logic lab=q1}
C {lab_pin.sym} 80.0 3200.0 0 0 {name=l78 sig_type=std_logic lab=enb}
C {lab_pin.sym} 120.0 3230.0 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120.0 3200.0 0 1 {name=l80 sig_type=std_logic lab=vss}
T {clears Q while en is low, outdrives the hvt pull-up} 260 3190 0 0 0.25 0.25 {}
T {second retiming flip-flop} 900 60 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 160 0 0 {name=M2BN L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020.0 130.0 0 1 {name=l81 sig_type=std_logic lab=ckb2}
C {lab_pin.sym} 980.0 160.0 0 0 {name=l82 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1020.0 190.0 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020.0 160.0 0 1 {name=l84 sig_type=std_logic lab=vss}
T {local inverter keeps the ck to ckb skew short} 1160 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 320 0 0 {name=M2BP L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020.0 350.0 0 1 {name=l85 sig_type=std_logic lab=ckb2}
C {lab_pin.sym} 980.0 320.0 0 0 {name=l86 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1020.0 290.0 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020.0 320.0 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {high in power-down, so standard Vt} 1160 310 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 480 0 0 {name=M2IN L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020.0 450.0 0 1 {name=l89 sig_type=std_logic lab=q1}
C {lab_pin.sym} 980.0 480.0 0 0 {name=l90 sig_type=std_logic lab=ckb2}
C {lab_pin.sym} 1020.0 510.0 0 1 {name=l91 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1020.0 480.0 0 1 {name=l92 sig_type=std_logic lab=vss}
T {master input, open while ck is low} 1160 470 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 640 0 0 {name=M2IP L=0.15 W=0.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020.0 670.0 0 1 {name=l93 sig_type=std_logic lab=q1}
C {lab_pin.sym} 980.0 640.0 0 0 {name=l94 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1020.0 610.0 0 1 {name=l95 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1020.0 640.0 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {pairs with the NMOS above} 1160 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=M2MN L=0.15 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020.0 770.0 0 1 {name=l97 sig_type=std_logic lab=mb2}
C {lab_pin.sym} 980.0 800.0 0 0 {name=l98 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1020.0 830.0 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020.0 800.0 0 1 {name=l100 sig_type=std_logic lab=vss}
T {drives the slave input} 1160 790 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 960 0 0 {name=M2MP L=0.15 W=1.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020.0 990.0 0 1 {name=l101 sig_type=std_logic lab=mb2}
C {lab_pin.sym} 980.0 960.0 0 0 {name=l102 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1020.0 930.0 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020.0 960.0 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {high in power-down, so standard Vt} 1160 950 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1120 0 0 {name=M2FN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020.0 1090.0 0 1 {name=l105 sig_type=std_logic lab=fm2}
C {lab_pin.sym} 980.0 1120.0 0 0 {name=l106 sig_type=std_logic lab=mb2}
C {lab_pin.sym} 1020.0 1150.0 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020.0 1120.0 0 1 {name=l108 sig_type=std_logic lab=vss}
T {master keeper, minimum} 1160 1110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 1280 0 0 {name=M2FP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1020.0 1310.0 0 1 {name=l109 sig_type=std_logic lab=fm2}
C {lab_pin.sym} 980.0 1280.0 0 0 {name=l110 sig_type=std_logic lab=mb2}
C {lab_pin.sym} 1020.0 1250.0 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020.0 1280.0 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {hvt: VDD across it in power-down} 1160 1270 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1440 0 0 {name=M2KN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020.0 1410.0 0 1 {name=l113 sig_type=std_logic lab=fm2}
C {lab_pin.sym} 980.0 1440.0 0 0 {name=l114 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1020.0 1470.0 0 1 {name=l115 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1020.0 1440.0 0 1 {name=l116 sig_type=std_logic lab=vss}
T {keeper pass, open while ck is high} 1160 1430 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1600 0 0 {name=M2KP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020.0 1630.0 0 1 {name=l117 sig_type=std_logic lab=fm2}
C {lab_pin.sym} 980.0 1600.0 0 0 {name=l118 sig_type=std_logic lab=ckb2}
C {lab_pin.sym} 1020.0 1570.0 0 1 {name=l119 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1020.0 1600.0 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {pairs with the NMOS above} 1160 1590 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1760 0 0 {name=M2CL L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020.0 1730.0 0 1 {name=l121 sig_type=std_logic lab=m2}
C {lab_pin.sym} 980.0 1760.0 0 0 {name=l122 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1020.0 1790.0 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020.0 1760.0 0 1 {name=l124 sig_type=std_logic lab=vss}
T {clears the master while en is low} 1160 1750 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1920 0 0 {name=M2SN L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020.0 1890.0 0 1 {name=l125 sig_type=std_logic lab=mb2}
C {lab_pin.sym} 980.0 1920.0 0 0 {name=l126 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1020.0 1950.0 0 1 {name=l127 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1020.0 1920.0 0 1 {name=l128 sig_type=std_logic lab=vss}
T {slave input, open while ck is high} 1160 1910 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2080 0 0 {name=M2SP L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020.0 2110.0 0 1 {name=l129 sig_type=std_logic lab=mb2}
C {lab_pin.sym} 980.0 2080.0 0 0 {name=l130 sig_type=std_logic lab=ckb2}
C {lab_pin.sym} 1020.0 2050.0 0 1 {name=l131 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1020.0 2080.0 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {pairs with the NMOS above} 1160 2070 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2240 0 0 {name=M2QN L=0.15 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020.0 2210.0 0 1 {name=l133 sig_type=std_logic lab=q2}
C {lab_pin.sym} 980.0 2240.0 0 0 {name=l134 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1020.0 2270.0 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020.0 2240.0 0 1 {name=l136 sig_type=std_logic lab=vss}
T {sized at slow for clock to Q} 1160 2230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 2400 0 0 {name=M2QP L=0.15 W=2.4 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1020.0 2430.0 0 1 {name=l137 sig_type=std_logic lab=q2}
C {lab_pin.sym} 980.0 2400.0 0 0 {name=l138 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1020.0 2370.0 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020.0 2400.0 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {hvt: Q is low in power-down} 1160 2390 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2560 0 0 {name=M2GN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020.0 2530.0 0 1 {name=l141 sig_type=std_logic lab=fs2}
C {lab_pin.sym} 980.0 2560.0 0 0 {name=l142 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1020.0 2590.0 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020.0 2560.0 0 1 {name=l144 sig_type=std_logic lab=vss}
T {slave keeper, minimum} 1160 2550 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2720 0 0 {name=M2GP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020.0 2750.0 0 1 {name=l145 sig_type=std_logic lab=fs2}
C {lab_pin.sym} 980.0 2720.0 0 0 {name=l146 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1020.0 2690.0 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020.0 2720.0 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {high in power-down, so standard Vt} 1160 2710 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2880 0 0 {name=M2HN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020.0 2850.0 0 1 {name=l149 sig_type=std_logic lab=fs2}
C {lab_pin.sym} 980.0 2880.0 0 0 {name=l150 sig_type=std_logic lab=ckb2}
C {lab_pin.sym} 1020.0 2910.0 0 1 {name=l151 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1020.0 2880.0 0 1 {name=l152 sig_type=std_logic lab=vss}
T {keeper pass, open while ck is low} 1160 2870 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3040 0 0 {name=M2HP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020.0 3070.0 0 1 {name=l153 sig_type=std_logic lab=fs2}
C {lab_pin.sym} 980.0 3040.0 0 0 {name=l154 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1020.0 3010.0 0 1 {name=l155 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1020.0 3040.0 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {pairs with the NMOS above} 1160 3030 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3200 0 0 {name=M2CQ L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020.0 3170.0 0 1 {name=l157 sig_type=std_logic lab=q2}
C {lab_pin.sym} 980.0 3200.0 0 0 {name=l158 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1020.0 3230.0 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020.0 3200.0 0 1 {name=l160 sig_type=std_logic lab=vss}
T {clears Q while en is low, outdrives the hvt pull-up} 1160 3190 0 0 0.25 0.25 {}
T {third retiming flip-flop} 3600 60 0 0 0.4 0.4 {}
T {four stages: at slow each resolves in 60 to 80 ps, two gave runts} 3600 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 160 0 0 {name=M3BN L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720.0 130.0 0 1 {name=l253 sig_type=std_logic lab=ckb3}
C {lab_pin.sym} 3680.0 160.0 0 0 {name=l254 sig_type=std_logic lab=ck}
C {lab_pin.sym} 3720.0 190.0 0 1 {name=l255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3720.0 160.0 0 1 {name=l256 sig_type=std_logic lab=vss}
T {local inverter keeps the ck to ckb skew short} 3860 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 320 0 0 {name=M3BP L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720.0 350.0 0 1 {name=l257 sig_type=std_logic lab=ckb3}
C {lab_pin.sym} 3680.0 320.0 0 0 {name=l258 sig_type=std_logic lab=ck}
C {lab_pin.sym} 3720.0 290.0 0 1 {name=l259 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3720.0 320.0 0 1 {name=l260 sig_type=std_logic lab=vdd}
T {high in power-down, so standard Vt} 3860 310 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 480 0 0 {name=M3IN L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720.0 450.0 0 1 {name=l261 sig_type=std_logic lab=q2}
C {lab_pin.sym} 3680.0 480.0 0 0 {name=l262 sig_type=std_logic lab=ckb3}
C {lab_pin.sym} 3720.0 510.0 0 1 {name=l263 sig_type=std_logic lab=m3}
C {lab_pin.sym} 3720.0 480.0 0 1 {name=l264 sig_type=std_logic lab=vss}
T {master input, open while ck is low} 3860 470 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 640 0 0 {name=M3IP L=0.15 W=0.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720.0 670.0 0 1 {name=l265 sig_type=std_logic lab=q2}
C {lab_pin.sym} 3680.0 640.0 0 0 {name=l266 sig_type=std_logic lab=ck}
C {lab_pin.sym} 3720.0 610.0 0 1 {name=l267 sig_type=std_logic lab=m3}
C {lab_pin.sym} 3720.0 640.0 0 1 {name=l268 sig_type=std_logic lab=vdd}
T {pairs with the NMOS above} 3860 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 800 0 0 {name=M3MN L=0.15 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720.0 770.0 0 1 {name=l269 sig_type=std_logic lab=mb3}
C {lab_pin.sym} 3680.0 800.0 0 0 {name=l270 sig_type=std_logic lab=m3}
C {lab_pin.sym} 3720.0 830.0 0 1 {name=l271 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3720.0 800.0 0 1 {name=l272 sig_type=std_logic lab=vss}
T {drives the slave input} 3860 790 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 960 0 0 {name=M3MP L=0.15 W=1.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720.0 990.0 0 1 {name=l273 sig_type=std_logic lab=mb3}
C {lab_pin.sym} 3680.0 960.0 0 0 {name=l274 sig_type=std_logic lab=m3}
C {lab_pin.sym} 3720.0 930.0 0 1 {name=l275 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3720.0 960.0 0 1 {name=l276 sig_type=std_logic lab=vdd}
T {high in power-down, so standard Vt} 3860 950 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 1120 0 0 {name=M3FN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720.0 1090.0 0 1 {name=l277 sig_type=std_logic lab=fm3}
C {lab_pin.sym} 3680.0 1120.0 0 0 {name=l278 sig_type=std_logic lab=mb3}
C {lab_pin.sym} 3720.0 1150.0 0 1 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3720.0 1120.0 0 1 {name=l280 sig_type=std_logic lab=vss}
T {master keeper, minimum} 3860 1110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3700 1280 0 0 {name=M3FP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 3720.0 1310.0 0 1 {name=l281 sig_type=std_logic lab=fm3}
C {lab_pin.sym} 3680.0 1280.0 0 0 {name=l282 sig_type=std_logic lab=mb3}
C {lab_pin.sym} 3720.0 1250.0 0 1 {name=l283 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3720.0 1280.0 0 1 {name=l284 sig_type=std_logic lab=vdd}
T {hvt: VDD across it in power-down} 3860 1270 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 1440 0 0 {name=M3KN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720.0 1410.0 0 1 {name=l285 sig_type=std_logic lab=fm3}
C {lab_pin.sym} 3680.0 1440.0 0 0 {name=l286 sig_type=std_logic lab=ck}
C {lab_pin.sym} 3720.0 1470.0 0 1 {name=l287 sig_type=std_logic lab=m3}
C {lab_pin.sym} 3720.0 1440.0 0 1 {name=l288 sig_type=std_logic lab=vss}
T {keeper pass, open while ck is high} 3860 1430 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 1600 0 0 {name=M3KP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720.0 1630.0 0 1 {name=l289 sig_type=std_logic lab=fm3}
C {lab_pin.sym} 3680.0 1600.0 0 0 {name=l290 sig_type=std_logic lab=ckb3}
C {lab_pin.sym} 3720.0 1570.0 0 1 {name=l291 sig_type=std_logic lab=m3}
C {lab_pin.sym} 3720.0 1600.0 0 1 {name=l292 sig_type=std_logic lab=vdd}
T {pairs with the NMOS above} 3860 1590 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 1760 0 0 {name=M3CL L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720.0 1730.0 0 1 {name=l293 sig_type=std_logic lab=m3}
C {lab_pin.sym} 3680.0 1760.0 0 0 {name=l294 sig_type=std_logic lab=enb}
C {lab_pin.sym} 3720.0 1790.0 0 1 {name=l295 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3720.0 1760.0 0 1 {name=l296 sig_type=std_logic lab=vss}
T {clears the master while en is low} 3860 1750 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 1920 0 0 {name=M3SN L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720.0 1890.0 0 1 {name=l297 sig_type=std_logic lab=mb3}
C {lab_pin.sym} 3680.0 1920.0 0 0 {name=l298 sig_type=std_logic lab=ck}
C {lab_pin.sym} 3720.0 1950.0 0 1 {name=l299 sig_type=std_logic lab=s3}
C {lab_pin.sym} 3720.0 1920.0 0 1 {name=l300 sig_type=std_logic lab=vss}
T {slave input, open while ck is high} 3860 1910 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 2080 0 0 {name=M3SP L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720.0 2110.0 0 1 {name=l301 sig_type=std_logic lab=mb3}
C {lab_pin.sym} 3680.0 2080.0 0 0 {name=l302 sig_type=std_logic lab=ckb3}
C {lab_pin.sym} 3720.0 2050.0 0 1 {name=l303 sig_type=std_logic lab=s3}
C {lab_pin.sym} 3720.0 2080.0 0 1 {name=l304 sig_type=std_logic lab=vdd}
T {pairs with the NMOS above} 3860 2070 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 2240 0 0 {name=M3QN L=0.15 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720.0 2210.0 0 1 {name=l305 sig_type=std_logic lab=q3}
C {lab_pin.sym} 3680.0 2240.0 0 0 {name=l306 sig_type=std_logic lab=s3}
C {lab_pin.sym} 3720.0 2270.0 0 1 {name=l307 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3720.0 2240.0 0 1 {name=l308 sig_type=std_logic lab=vss}
T {sized at slow for clock to Q} 3860 2230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3700 2400 0 0 {name=M3QP L=0.15 W=2.4 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 3720.0 2430.0 0 1 {name=l309 sig_type=std_logic lab=q3}
C {lab_pin.sym} 3680.0 2400.0 0 0 {name=l310 sig_type=std_logic lab=s3}
C {lab_pin.sym} 3720.0 2370.0 0 1 {name=l311 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3720.0 2400.0 0 1 {name=l312 sig_type=std_logic lab=vdd}
T {hvt: Q is low in power-down} 3860 2390 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 2560 0 0 {name=M3GN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720.0 2530.0 0 1 {name=l313 sig_type=std_logic lab=fs3}
C {lab_pin.sym} 3680.0 2560.0 0 0 {name=l314 sig_type=std_logic lab=q3}
C {lab_pin.sym} 3720.0 2590.0 0 1 {name=l315 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3720.0 2560.0 0 1 {name=l316 sig_type=std_logic lab=vss}
T {slave keeper, minimum} 3860 2550 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 2720 0 0 {name=M3GP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720.0 2750.0 0 1 {name=l317 sig_type=std_logic lab=fs3}
C {lab_pin.sym} 3680.0 2720.0 0 0 {name=l318 sig_type=std_logic lab=q3}
C {lab_pin.sym} 3720.0 2690.0 0 1 {name=l319 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3720.0 2720.0 0 1 {name=l320 sig_type=std_logic lab=vdd}
T {high in power-down, so standard Vt} 3860 2710 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 2880 0 0 {name=M3HN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720.0 2850.0 0 1 {name=l321 sig_type=std_logic lab=fs3}
C {lab_pin.sym} 3680.0 2880.0 0 0 {name=l322 sig_type=std_logic lab=ckb3}
C {lab_pin.sym} 3720.0 2910.0 0 1 {name=l323 sig_type=std_logic lab=s3}
C {lab_pin.sym} 3720.0 2880.0 0 1 {name=l324 sig_type=std_logic lab=vss}
T {keeper pass, open while ck is low} 3860 2870 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 3040 0 0 {name=M3HP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720.0 3070.0 0 1 {name=l325 sig_type=std_logic lab=fs3}
C {lab_pin.sym} 3680.0 3040.0 0 0 {name=l326 sig_type=std_logic lab=ck}
C {lab_pin.sym} 3720.0 3010.0 0 1 {name=l327 sig_type=std_logic lab=s3}
C {lab_pin.sym} 3720.0 3040.0 0 1 {name=l328 sig_type=std_logic lab=vdd}
T {pairs with the NMOS above} 3860 3030 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 3200 0 0 {name=M3CQ L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720.0 3170.0 0 1 {name=l329 sig_type=std_logic lab=q3}
C {lab_pin.sym} 3680.0 3200.0 0 0 {name=l330 sig_type=std_logic lab=enb}
C {lab_pin.sym} 3720.0 3230.0 0 1 {name=l331 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3720.0 3200.0 0 1 {name=l332 sig_type=std_logic lab=vss}
T {clears Q while en is low, outdrives the hvt pull-up} 3860 3190 0 0 0.25 0.25 {}
T {fourth retiming flip-flop} 4500 60 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 160 0 0 {name=M4BN L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620.0 130.0 0 1 {name=l333 sig_type=std_logic lab=ckb4}
C {lab_pin.sym} 4580.0 160.0 0 0 {name=l334 sig_type=std_logic lab=ck}
C {lab_pin.sym} 4620.0 190.0 0 1 {name=l335 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4620.0 160.0 0 1 {name=l336 sig_type=std_logic lab=vss}
T {local inverter keeps the ck to ckb skew short} 4760 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4600 320 0 0 {name=M4BP L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620.0 350.0 0 1 {name=l337 sig_type=std_logic lab=ckb4}
C {lab_pin.sym} 4580.0 320.0 0 0 {name=l338 sig_type=std_logic lab=ck}
C {lab_pin.sym} 4620.0 290.0 0 1 {name=l339 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4620.0 320.0 0 1 {name=l340 sig_type=std_logic lab=vdd}
T {high in power-down, so standard Vt} 4760 310 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 480 0 0 {name=M4IN L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620.0 450.0 0 1 {name=l341 sig_type=std_logic lab=q3}
C {lab_pin.sym} 4580.0 480.0 0 0 {name=l342 sig_type=std_logic lab=ckb4}
C {lab_pin.sym} 4620.0 510.0 0 1 {name=l343 sig_type=std_logic lab=m4}
C {lab_pin.sym} 4620.0 480.0 0 1 {name=l344 sig_type=std_logic lab=vss}
T {master input, open while ck is low} 4760 470 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4600 640 0 0 {name=M4IP L=0.15 W=0.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620.0 670.0 0 1 {name=l345 sig_type=std_logic lab=q3}
C {lab_pin.sym} 4580.0 640.0 0 0 {name=l346 sig_type=std_logic lab=ck}
C {lab_pin.sym} 4620.0 610.0 0 1 {name=l347 sig_type=std_logic lab=m4}
C {lab_pin.sym} 4620.0 640.0 0 1 {name=l348 sig_type=std_logic lab=vdd}
T {pairs with the NMOS above} 4760 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 800 0 0 {name=M4MN L=0.15 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620.0 770.0 0 1 {name=l349 sig_type=std_logic lab=mb4}
C {lab_pin.sym} 4580.0 800.0 0 0 {name=l350 sig_type=std_logic lab=m4}
C {lab_pin.sym} 4620.0 830.0 0 1 {name=l351 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4620.0 800.0 0 1 {name=l352 sig_type=std_logic lab=vss}
T {drives the slave input} 4760 790 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4600 960 0 0 {name=M4MP L=0.15 W=1.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620.0 990.0 0 1 {name=l353 sig_type=std_logic lab=mb4}
C {lab_pin.sym} 4580.0 960.0 0 0 {name=l354 sig_type=std_logic lab=m4}
C {lab_pin.sym} 4620.0 930.0 0 1 {name=l355 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4620.0 960.0 0 1 {name=l356 sig_type=std_logic lab=vdd}
T {high in power-down, so standard Vt} 4760 950 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 1120 0 0 {name=M4FN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620.0 1090.0 0 1 {name=l357 sig_type=std_logic lab=fm4}
C {lab_pin.sym} 4580.0 1120.0 0 0 {name=l358 sig_type=std_logic lab=mb4}
C {lab_pin.sym} 4620.0 1150.0 0 1 {name=l359 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4620.0 1120.0 0 1 {name=l360 sig_type=std_logic lab=vss}
T {master keeper, minimum} 4760 1110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4600 1280 0 0 {name=M4FP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 4620.0 1310.0 0 1 {name=l361 sig_type=std_logic lab=fm4}
C {lab_pin.sym} 4580.0 1280.0 0 0 {name=l362 sig_type=std_logic lab=mb4}
C {lab_pin.sym} 4620.0 1250.0 0 1 {name=l363 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4620.0 1280.0 0 1 {name=l364 sig_type=std_logic lab=vdd}
T {hvt: VDD across it in power-down} 4760 1270 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 1440 0 0 {name=M4KN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620.0 1410.0 0 1 {name=l365 sig_type=std_logic lab=fm4}
C {lab_pin.sym} 4580.0 1440.0 0 0 {name=l366 sig_type=std_logic lab=ck}
C {lab_pin.sym} 4620.0 1470.0 0 1 {name=l367 sig_type=std_logic lab=m4}
C {lab_pin.sym} 4620.0 1440.0 0 1 {name=l368 sig_type=std_logic lab=vss}
T {keeper pass, open while ck is high} 4760 1430 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4600 1600 0 0 {name=M4KP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620.0 1630.0 0 1 {name=l369 sig_type=std_logic lab=fm4}
C {lab_pin.sym} 4580.0 1600.0 0 0 {name=l370 sig_type=std_logic lab=ckb4}
C {lab_pin.sym} 4620.0 1570.0 0 1 {name=l371 sig_type=std_logic lab=m4}
C {lab_pin.sym} 4620.0 1600.0 0 1 {name=l372 sig_type=std_logic lab=vdd}
T {pairs with the NMOS above} 4760 1590 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 1760 0 0 {name=M4CL L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620.0 1730.0 0 1 {name=l373 sig_type=std_logic lab=m4}
C {lab_pin.sym} 4580.0 1760.0 0 0 {name=l374 sig_type=std_logic lab=enb}
C {lab_pin.sym} 4620.0 1790.0 0 1 {name=l375 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4620.0 1760.0 0 1 {name=l376 sig_type=std_logic lab=vss}
T {clears the master while en is low} 4760 1750 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 1920 0 0 {name=M4SN L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620.0 1890.0 0 1 {name=l377 sig_type=std_logic lab=mb4}
C {lab_pin.sym} 4580.0 1920.0 0 0 {name=l378 sig_type=std_logic lab=ck}
C {lab_pin.sym} 4620.0 1950.0 0 1 {name=l379 sig_type=std_logic lab=s4}
C {lab_pin.sym} 4620.0 1920.0 0 1 {name=l380 sig_type=std_logic lab=vss}
T {slave input, open while ck is high} 4760 1910 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4600 2080 0 0 {name=M4SP L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620.0 2110.0 0 1 {name=l381 sig_type=std_logic lab=mb4}
C {lab_pin.sym} 4580.0 2080.0 0 0 {name=l382 sig_type=std_logic lab=ckb4}
C {lab_pin.sym} 4620.0 2050.0 0 1 {name=l383 sig_type=std_logic lab=s4}
C {lab_pin.sym} 4620.0 2080.0 0 1 {name=l384 sig_type=std_logic lab=vdd}
T {pairs with the NMOS above} 4760 2070 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 2240 0 0 {name=M4QN L=0.15 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620.0 2210.0 0 1 {name=l385 sig_type=std_logic lab=q4}
C {lab_pin.sym} 4580.0 2240.0 0 0 {name=l386 sig_type=std_logic lab=s4}
C {lab_pin.sym} 4620.0 2270.0 0 1 {name=l387 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4620.0 2240.0 0 1 {name=l388 sig_type=std_logic lab=vss}
T {sized at slow for clock to Q} 4760 2230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4600 2400 0 0 {name=M4QP L=0.15 W=2.4 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 4620.0 2430.0 0 1 {name=l389 sig_type=std_logic lab=q4}
C {lab_pin.sym} 4580.0 2400.0 0 0 {name=l390 sig_type=std_logic lab=s4}
C {lab_pin.sym} 4620.0 2370.0 0 1 {name=l391 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4620.0 2400.0 0 1 {name=l392 sig_type=std_logic lab=vdd}
T {hvt: Q is low in power-down} 4760 2390 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 2560 0 0 {name=M4GN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620.0 2530.0 0 1 {name=l393 sig_type=std_logic lab=fs4}
C {lab_pin.sym} 4580.0 2560.0 0 0 {name=l394 sig_type=std_logic lab=q4}
C {lab_pin.sym} 4620.0 2590.0 0 1 {name=l395 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4620.0 2560.0 0 1 {name=l396 sig_type=std_logic lab=vss}
T {slave keeper, minimum} 4760 2550 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4600 2720 0 0 {name=M4GP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620.0 2750.0 0 1 {name=l397 sig_type=std_logic lab=fs4}
C {lab_pin.sym} 4580.0 2720.0 0 0 {name=l398 sig_type=std_logic lab=q4}
C {lab_pin.sym} 4620.0 2690.0 0 1 {name=l399 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4620.0 2720.0 0 1 {name=l400 sig_type=std_logic lab=vdd}
T {high in power-down, so standard Vt} 4760 2710 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 2880 0 0 {name=M4HN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620.0 2850.0 0 1 {name=l401 sig_type=std_logic lab=fs4}
C {lab_pin.sym} 4580.0 2880.0 0 0 {name=l402 sig_type=std_logic lab=ckb4}
C {lab_pin.sym} 4620.0 2910.0 0 1 {name=l403 sig_type=std_logic lab=s4}
C {lab_pin.sym} 4620.0 2880.0 0 1 {name=l404 sig_type=std_logic lab=vss}
T {keeper pass, open while ck is low} 4760 2870 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4600 3040 0 0 {name=M4HP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620.0 3070.0 0 1 {name=l405 sig_type=std_logic lab=fs4}
C {lab_pin.sym} 4580.0 3040.0 0 0 {name=l406 sig_type=std_logic lab=ck}
C {lab_pin.sym} 4620.0 3010.0 0 1 {name=l407 sig_type=std_logic lab=s4}
C {lab_pin.sym} 4620.0 3040.0 0 1 {name=l408 sig_type=std_logic lab=vdd}
T {pairs with the NMOS above} 4760 3030 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 3200 0 0 {name=M4CQ L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620.0 3170.0 0 1 {name=l409 sig_type=std_logic lab=q4}
C {lab_pin.sym} 4580.0 3200.0 0 0 {name=l410 sig_type=std_logic lab=enb}
C {lab_pin.sym} 4620.0 3230.0 0 1 {name=l411 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4620.0 3200.0 0 1 {name=l412 sig_type=std_logic lab=vss}
T {clears Q while en is low, outdrives the hvt pull-up} 4760 3190 0 0 0.25 0.25 {}
T {low-transparent latch} 1800 60 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 160 0 0 {name=MLCN L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920.0 130.0 0 1 {name=l161 sig_type=std_logic lab=ckl}
C {lab_pin.sym} 1880.0 160.0 0 0 {name=l162 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1920.0 190.0 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920.0 160.0 0 1 {name=l164 sig_type=std_logic lab=vss}
T {local inverter keeps the ck to ckl skew short} 2060 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 320 0 0 {name=MLCP L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920.0 350.0 0 1 {name=l165 sig_type=std_logic lab=ckl}
C {lab_pin.sym} 1880.0 320.0 0 0 {name=l166 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1920.0 290.0 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920.0 320.0 0 1 {name=l168 sig_type=std_logic lab=vdd}
T {high in power-down, so standard Vt} 2060 310 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 480 0 0 {name=MLPC L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920.0 510.0 0 1 {name=l169 sig_type=std_logic lab=la}
C {lab_pin.sym} 1880.0 480.0 0 0 {name=l170 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1920.0 450.0 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920.0 480.0 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {ck directly, closes at the ck rise} 2060 470 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 640 0 0 {name=MLPD L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920.0 670.0 0 1 {name=l173 sig_type=std_logic lab=gateb}
C {lab_pin.sym} 1880.0 640.0 0 0 {name=l174 sig_type=std_logic lab=q4}
C {lab_pin.sym} 1920.0 610.0 0 1 {name=l175 sig_type=std_logic lab=la}
C {lab_pin.sym} 1920.0 640.0 0 1 {name=l176 sig_type=std_logic lab=vdd}
T {on in power-down, so standard Vt} 2060 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 800 0 0 {name=MLND L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920.0 770.0 0 1 {name=l177 sig_type=std_logic lab=gateb}
C {lab_pin.sym} 1880.0 800.0 0 0 {name=l178 sig_type=std_logic lab=q4}
C {lab_pin.sym} 1920.0 830.0 0 1 {name=l179 sig_type=std_logic lab=lb}
C {lab_pin.sym} 1920.0 800.0 0 1 {name=l180 sig_type=std_logic lab=vss}
T {pulls gateb low when q2 rises} 2060 790 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 960 0 0 {name=MLNC L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920.0 930.0 0 1 {name=l181 sig_type=std_logic lab=lb}
C {lab_pin.sym} 1880.0 960.0 0 0 {name=l182 sig_type=std_logic lab=ckl}
C {lab_pin.sym} 1920.0 990.0 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920.0 960.0 0 1 {name=l184 sig_type=std_logic lab=vss}
T {open while ck is low} 2060 950 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1120 0 0 {name=MLGN L=0.15 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920.0 1090.0 0 1 {name=l185 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1880.0 1120.0 0 0 {name=l186 sig_type=std_logic lab=gateb}
C {lab_pin.sym} 1920.0 1150.0 0 1 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920.0 1120.0 0 1 {name=l188 sig_type=std_logic lab=vss}
T {drives the header of the buffer's gated CLK stage} 2060 1110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1900 1280 0 0 {name=MLGP L=0.15 W=4.5 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1920.0 1310.0 0 1 {name=l189 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1880.0 1280.0 0 0 {name=l190 sig_type=std_logic lab=gateb}
C {lab_pin.sym} 1920.0 1250.0 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920.0 1280.0 0 1 {name=l192 sig_type=std_logic lab=vdd}
T {hvt, sized at slow so gate settles before ck rises} 2060 1270 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1440 0 0 {name=MLFN L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920.0 1410.0 0 1 {name=l193 sig_type=std_logic lab=gatef}
C {lab_pin.sym} 1880.0 1440.0 0 0 {name=l194 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1920.0 1470.0 0 1 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920.0 1440.0 0 1 {name=l196 sig_type=std_logic lab=vss}
T {long, so MLSP overrides the keeper} 2060 1430 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1600 0 0 {name=MLFP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920.0 1630.0 0 1 {name=l197 sig_type=std_logic lab=gatef}
C {lab_pin.sym} 1880.0 1600.0 0 0 {name=l198 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1920.0 1570.0 0 1 {name=l199 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920.0 1600.0 0 1 {name=l200 sig_type=std_logic lab=vdd}
T {high in power-down, so standard Vt} 2060 1590 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1760 0 0 {name=MLKN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920.0 1730.0 0 1 {name=l201 sig_type=std_logic lab=gatef}
C {lab_pin.sym} 1880.0 1760.0 0 0 {name=l202 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1920.0 1790.0 0 1 {name=l203 sig_type=std_logic lab=gateb}
C {lab_pin.sym} 1920.0 1760.0 0 1 {name=l204 sig_type=std_logic lab=vss}
T {keeper pass, open while ck is high} 2060 1750 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1920 0 0 {name=MLKP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920.0 1950.0 0 1 {name=l205 sig_type=std_logic lab=gatef}
C {lab_pin.sym} 1880.0 1920.0 0 0 {name=l206 sig_type=std_logic lab=ckl}
C {lab_pin.sym} 1920.0 1890.0 0 1 {name=l207 sig_type=std_logic lab=gateb}
C {lab_pin.sym} 1920.0 1920.0 0 1 {name=l208 sig_type=std_logic lab=vdd}
T {pairs with the NMOS above} 2060 1910 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 2080 0 0 {name=MLSP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920.0 2110.0 0 1 {name=l209 sig_type=std_logic lab=gateb}
C {lab_pin.sym} 1880.0 2080.0 0 0 {name=l210 sig_type=std_logic lab=en}
C {lab_pin.sym} 1920.0 2050.0 0 1 {name=l211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920.0 2080.0 0 1 {name=l212 sig_type=std_logic lab=vdd}
T {closes the gate while en is low} 2060 2070 0 0 0.25 0.25 {}
T {CLK is driven by the gated stage of rantank_buffer} -400 320 0 0 0.25 0.25 {}
