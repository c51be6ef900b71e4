* ----------------------------------------------------------------------------
* fixture.cir                         Analog part of the macro on a bench
* ----------------------------------------------------------------------------
* A deck sets en_at, en_op, code, gate_open and kick before including this.
.include ../netlist/rantank.spice
.include ../build/rantank_spiral.spice

* supplies
Vdd     vdd     0       {vdd}
Vref    vref    0       {vdd}

* reference current from the bench's own supply
Iref0   mir     0       100u
XPM0    mir     mir     vref vref  sky130_fd_pr__pfet_01v8 W=40 L=1 nf=4 ad=4.06 as=5.8 pd=24.32 ps=30.4
XPM1    iref    mir     vref vref  sky130_fd_pr__pfet_01v8 W=40 L=1 nf=4 ad=4.06 as=5.8 pd=24.32 ps=30.4

* EN through 100 ohm, rising at en_at in a transient, at en_op in an operating point
Ven     enin    0       dc {en_op} pwl(0 0 {en_at} 0 {en_at + 0.1n} {vdd})
Ren     enin    en      100

* bank code through 1 kohm a bit
Vc3     c3s     0       {floor(code / 8) * vdd}
Vc2     c2s     0       {(floor(code / 4) - 2 * floor(code / 8)) * vdd}
Vc1     c1s     0       {(floor(code / 2) - 2 * floor(code / 4)) * vdd}
Vc0     c0s     0       {(code - 2 * floor(code / 2)) * vdd}
Rc3     c3s     c3      1k
Rc2     c2s     c2      1k
Rc1     c1s     c1      1k
Rc0     c0s     c0      1k

* gate_en from a kit cell, low as the reset sequencer holds it, or high
Vgate   gates   0       {(1 - gate_open) * vdd}
XGL     gates   0 0 vdd vdd gate_en  sky130_fd_sc_hd__inv_1

* analog part of the macro with its wire loads, CLK into 50 fF
Xdut    en iref c3 c2 c1 c0 gate_en ready clk eni vdd vdd vdd vdd vdd vdd vdd vdd 0  rantank_analog
Cclk    clk     0       50f

* differential imbalance at the EN edge, 50 uV on the tank for kick = 0.215 uA
Ikick   0       xdut.tp pwl(0 0 {en_at} 0 {en_at + 0.01n} {kick} {en_at + 1n} {kick} {en_at + 1.01n} 0)
