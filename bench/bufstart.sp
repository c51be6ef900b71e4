bufstart: EN to the settled input bias of the LO buffer
* ----------------------------------------------------------------------------
* bufstart.sp                            Buffer bias start-up from EN
* ----------------------------------------------------------------------------
.include ../netlist/rantank.spice
.include ../build/rantank_spiral.spice

* supplies
Vdd     vdd     0       {vdd}
Vref    vref    0       {vdd}

* reference current from the bench's own supply
Iref0   mir     0       100u
XPM0    mir     mir     vref vref  sky130_fd_pr__pfet_01v8 W=40 L=1 nf=4 ad=4.06 as=5.8 pd=24.32 ps=30.4
XPM1    iref    mir     vref vref  sky130_fd_pr__pfet_01v8 W=40 L=1 nf=4 ad=4.06 as=5.8 pd=24.32 ps=30.4

* EN through 100 ohm
Ven     enin    0       pwl(0 0 5n 0 5.1n {vdd})
Ren     enin    en      100

* bank code 7, gate held open by a kit cell so that CLK runs
Vhi     hi      0       {vdd}
Rc3     0       c3      1k
Rc2     hi      c2      1k
Rc1     hi      c1      1k
Rc0     hi      c0      1k
XGH     0       0 0 vdd vdd gate_en  sky130_fd_sc_hd__inv_1

* analog part of the macro with its wire loads
Xdut    en iref c3 c2 c1 c0 gate_en ready clk eni vdd vdd vdd vdd vdd vdd vdd vdd 0  rantank_analog
Cclk    clk     0       50f

* 50 uV differential imbalance at the EN edge
Ikick   0       xdut.tp pwl(0 0 5n 0 5.01n 0.215u 6n 0.215u 6.01n 0)

.save v(en) v(xdut.xbuf.vctl)

.control
tran 5p 120n

* integrator output, the DC of xin with a small LO ripple that settle.tcl averages out
let en   = v(en)
let bias = v(xdut.xbuf.vctl)
set wr_singlescale
set wr_vecnames
wrdata bufstart.txt en bias
.endc

.end
