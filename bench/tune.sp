tune: oscillation frequency over the 16 bank codes
* ----------------------------------------------------------------------------
* tune.sp                                      Frequency over the bank codes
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
Ven     enin    0       pwl(0 0 1n 0 1.1n {vdd})
Ren     enin    en      100

* bank code, one bit per source, set by the loop below
.param bit3=0 bit2=0 bit1=0 bit0=0
Vc3     c3s     0       {bit3*vdd}
Vc2     c2s     0       {bit2*vdd}
Vc1     c1s     0       {bit1*vdd}
Vc0     c0s     0       {bit0*vdd}
Rc3     c3s     c3      1k
Rc2     c2s     c2      1k
Rc1     c1s     c1      1k
Rc0     c0s     c0      1k

* gate held closed by a kit cell as the reset sequencer holds it
Vhi     hi      0       {vdd}
XGL     hi      0 0 vdd vdd gate_en  sky130_fd_sc_hd__inv_1

* analog part of the macro with its wire loads
Xdut    en iref c3 c2 c1 c0 gate_en ready clk eni vdd vdd vdd vdd vdd vdd vdd vdd 0  rantank_analog
Cclk    clk     0       50f

* 50 uV differential imbalance at the EN edge
Ikick   0       xdut.tp pwl(0 0 1n 0 1.01n 0.215u 2n 0.215u 2.01n 0)

.save v(xdut.tp) v(xdut.tn)

.control
echo "code freq_hz" > tune.txt

* The frequency is taken over 12 periods once the amplitude has settled,
* about 8 ns after READY at the slowest corner.
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let bit = floor($code / 8)
    alterparam bit3 = $&bit
    let bit = floor($code / 4) - 2 * floor($code / 8)
    alterparam bit2 = $&bit
    let bit = floor($code / 2) - 2 * floor($code / 4)
    alterparam bit1 = $&bit
    let bit = $code - 2 * floor($code / 2)
    alterparam bit0 = $&bit
    reset

    tran 5p 36n
    let vd = v(xdut.tp) - v(xdut.tn)
    meas tran t_first when vd=0 rise=1  td=28n
    meas tran t_last  when vd=0 rise=13 td=28n
    let freq = 12 / (t_last - t_first)
    echo "$code $&freq" >> tune.txt
    destroy
end
.endc

.end
