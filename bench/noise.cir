* ----------------------------------------------------------------------------
* noise.cir                            Circuit of the phase noise bench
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

* EN through 100 ohm: high at the operating point, rising at 1 ns in a transient
Ven     enin    0       dc {vdd} pwl(0 0 1n 0 1.1n {vdd})
Ren     enin    en      100

* bank code 7, the code nearest the band centre at tt
Vhi     hi      0       {vdd}
Rc3     0       c3      1k
Rc2     hi      c2      1k
Rc1     hi      c1      1k
Rc0     hi      c0      1k
XGL     hi      0 0 vdd vdd gate_en  sky130_fd_sc_hd__inv_1

* analog part of the macro with its wire loads
Xdut    en iref c3 c2 c1 c0 gate_en ready clk eni vdd vdd vdd vdd vdd vdd vdd vdd 0  rantank_analog
Cclk    clk     0       50f

* probe across the tank, which also gives the 50 uV kick of a transient
Iprobe  xdut.tp xdut.tn dc 0 ac 1 pwl(0 0 1n 0 1.01n 0.215u 2n 0.215u 2.01n 0)
