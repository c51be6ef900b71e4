placed: whole macro, clock release with READY just after a REFCLK rise
* ----------------------------------------------------------------------------
* placed.sp                          Whole macro, wake placed on REFCLK phase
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

* EN: wakes P and R of 40 ns, each followed by an 8 ns sleep, then wake C
* P and R are long enough for READY at every corner and too short for the
* gate to open. C repeats R 48 ns later after the same history, a 40 ns wake
* and an 8 ns sleep, so its READY is predicted from R's. C lasts 128 ns, which
* holds the first CLK edge at the slowest REFCLK phase (121.7 ns after EN at
* slow) and eight whole CLK cycles.
Ven     enin    0       pwl(0 0 5n 0 5.1n {vdd} 45n {vdd} 45.1n 0 53n 0 53.1n {vdd}
+                           93n {vdd} 93.1n 0 101n 0 101.1n {vdd})
Ren     enin    en      100

* REFCLK at 32 MHz, phase unrelated to EN until wake C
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

.save v(en) v(ready) v(clk) v(vdd) v(timeout) v(xdut.refg)

* KLU took 14 % less time than the default solver on the macro bench
.option klu

* ngspice's default charge tolerance, in place of the 1e-16 C that the
* configuration sets, took half the time with KLU, ran through every corner,
* and moved ready_after_refclk_ps by 0.2 to 0.5 ps and t_clk_worst_ns by
* 0.1 to 0.3 ns (tt, slow and fast, schematic)
.option chgtol=1e-14

.control
* ---------------------------------------------------------------- wakes P and R
* The run halts in the sleep after R. Up to 93 ns it is the same transient as
* a 93 ns run. The time step is held to 10 ps, finer than the oscillator's
* own steps, which keeps the CLK edges to a fraction of a ps.
stop when time = 96n
tran 5p 229.1n 0 10p

* ---------------------------------------------------------------- REFCLK phase
* d_cosim cannot start Icarus twice in one session, so C is placed in the
* same transient. REFCLK is moved while the sequencer is held in reset, so
* that a rising edge of the gated REFCLK at the sequencer lands 35 ps before
* C's READY crossing. The post script checks where READY landed and fails a
* wrong placement.
let half     = v(vdd)[0] / 2
let shift    = 48n
let margin   = 35p
let source   = @vrc[pulse]
let low      = source[0]
let high     = source[1]
let delay    = source[2]
let rise     = source[3]
let fall     = source[4]
let width    = source[5]
let period   = source[6]

* The first gated edge of a wake can be partial, so the REFCLK lag is taken
* from an edge at least 2 ns into R.
meas tran r_en_s      when v(en)=$&half rise=2
let start = r_en_s + 2n
meas tran r_ready_s   when v(ready)=$&half rise=1 td=$&start
meas tran r_refclk_s  when v(xdut.refg)=$&half rise=1 td=$&start

let lag    = r_refclk_s - delay - period * floor((r_refclk_s - delay) / period)
let target = r_ready_s + shift - margin - lag
let placed = target - period * floor(target / period)
echo "REFCLK delay for wake C: $&placed s"
alter @vrc[pulse] = [ $&low $&high $&placed $&rise $&fall $&width $&period ]
resume

* ---------------------------------------------------------------- trace
let en      = v(en)
let ready   = v(ready)
let clk     = v(clk)
let vdd     = v(vdd)
let refclk  = v(xdut.refg)
let timeout = v(timeout)
set wr_singlescale
set wr_vecnames
wrdata placed.txt en ready clk vdd refclk timeout

* TIMEOUT must stay low
meas tran timeout_max_v max v(timeout)
echo "timeout_max_v = $&timeout_max_v"
.endc

.end
