macro: whole macro woken twice, EN to READY and the clock release
* ----------------------------------------------------------------------------
* macro.sp                              Whole macro, two wakes and a sleep
* ----------------------------------------------------------------------------
.include ../netlist/rantank.spice
.include ../netlist/rantank_seq_cosim.spice
.include ../build/rantank_spiral.spice

* supplies
Vdd     vdd     0       {vdd}
Vref    vref    0       {vdd}

* reference current from the bench's own supply
Iref0   mir     0       100u
XPM0    mir     mir     vref vref  sky130_fd_pr__pfet_01v8 W=40 L=1 nf=4 ad=4.06 as=5.8 pd=24.32 ps=30.4
XPM1    iref    mir     vref vref  sky130_fd_pr__pfet_01v8 W=40 L=1 nf=4 ad=4.06 as=5.8 pd=24.32 ps=30.4

* EN: wake, sleep 8 ns, wake again
* A sleep this short leaves the tank, the bias and the buffer's timers far
* from their power-down levels, so the second wake starts from that state.
Ven     enin    0       pwl(0 0 5n 0 5.1n {vdd} 111n {vdd} 111.1n 0 119n 0 119.1n {vdd})
Ren     enin    en      100

* REFCLK at 32 MHz
* The sequencer takes READY on a REFCLK rise and CLK follows about 66 ns after
* that rise. READY comes 7 to 12 ns before a rise in wake 1 and 19 to 23 ns in
* wake 2 at tt, slow and fast, so the first CLK edge lands near 99 ns and
* 110 ns after EN, and each wake holds eight CLK cycles after it with 3 ns
* to spare. READY later by a whole margin would move the first CLK edge a
* period later, past the end of the wake, and the post script would fail.
Vrc     rcin    0       pulse(0 {vdd} 7n 0.5n 0.5n 15.125n 31.25n)
Rrc     rcin    refclk  50

* bank code 7, TCOUNT 4
Vhi     hi      0       {vdd}
Rc3     0       c3      1k
Rc2     hi      c2      1k
Rc1     hi      c1      1k
Rc0     hi      c0      1k
Rt3     0       t3      1k
Rt2     hi      t2      1k
Rt1     0       t1      1k
Rt0     0       t0      1k

Xdut    vdd 0 en iref c3 c2 c1 c0 t3 t2 t1 t0 refclk ready clk timeout  rantank
Cclk    clk     0       50f

.save v(en) v(ready) v(clk) v(vdd) i(vdd) v(timeout)

* KLU took 14 % less time than the default solver, with the same figures
.option klu

* ngspice's default charge tolerance, in place of the 1e-16 C that the
* configuration sets, took half the time with KLU, ran through every corner,
* and moved t_ready_ns by 0.002 ns and release_duty_pct by 0.01 % (tt,
* slow and fast, schematic)
.option chgtol=1e-14

.control
* The time step is held to 10 ps, finer than the oscillator's own steps,
* which keeps the CLK edges to a fraction of a ps.
tran 5p 236n 0 10p

* ---------------------------------------------------------------- trace
let en      = v(en)
let ready   = v(ready)
let clk     = v(clk)
let vdd     = v(vdd)
let idd     = -i(vdd)
let timeout = v(timeout)
set wr_singlescale
set wr_vecnames
wrdata macro.txt en ready clk vdd idd timeout

* TIMEOUT must stay low
meas tran timeout_max_v max v(timeout)
echo "timeout_max_v = $&timeout_max_v"
.endc

.end
