macro: whole macro woken three times, EN to READY and the clock release
* ----------------------------------------------------------------------------
* macro.sp                       Whole macro, two wakes and a phase-placed wake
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

* EN: wake, sleep 8 ns, wake again, sleep 8 ns, placed wake
* A sleep this short leaves the tank, the bias and the buffer's timers far
* from their power-down levels, so each later wake starts from that state.
Ven     enin    0       pwl(0 0 5n 0 5.1n {vdd} 150n {vdd} 150.1n 0 158n 0 158.1n {vdd}
+                           293n {vdd} 293.1n 0 301n 0 301.1n {vdd})
Ren     enin    en      100

* REFCLK at 32 MHz, phase unrelated to EN until the placed wake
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

.save v(en) v(ready) v(clk) v(vdd) i(vdd) v(timeout) v(xdut.refg)

.control
* ---------------------------------------------------------------- two wakes
* The run halts in the sleep after the second wake. Up to 293 ns it is the
* same transient as a 293 ns run. The time step is held to 10 ps, finer than
* the oscillator's own steps, which keeps the CLK edges to a fraction of a ps.
stop when time = 296n
tran 5p 436n 0 10p

* ---------------------------------------------------------------- REFCLK phase
* d_cosim cannot start Icarus twice in one session, so the third wake is placed
* in the same transient. It repeats the second wake 143 ns later after the
* same 8 ns sleep, so its READY is predicted from the second wake's. REFCLK is
* moved while the sequencer is held in reset, so that a rising edge of the
* gated REFCLK at the sequencer lands 35 ps before that READY crossing. The
* post script checks where READY landed and fails a wrong placement.
let half     = v(vdd)[0] / 2
let shift    = 143n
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
* from an edge at least 2 ns into the second wake.
meas tran wake2_en_s      when v(en)=$&half rise=2
let start = wake2_en_s + 2n
meas tran wake2_ready_s   when v(ready)=$&half rise=1 td=$&start
meas tran wake2_refclk_s  when v(xdut.refg)=$&half rise=1 td=$&start

let lag    = wake2_refclk_s - delay - period * floor((wake2_refclk_s - delay) / period)
let target = wake2_ready_s + shift - margin - lag
let placed = target - period * floor(target / period)
echo "REFCLK delay for the placed wake: $&placed s"
alter @vrc[pulse] = [ $&low $&high $&placed $&rise $&fall $&width $&period ]
resume

* ---------------------------------------------------------------- trace
let en     = v(en)
let ready  = v(ready)
let clk    = v(clk)
let vdd    = v(vdd)
let idd    = -i(vdd)
let refclk = v(xdut.refg)
set wr_singlescale
set wr_vecnames
wrdata macro.txt en ready clk vdd idd refclk

* TIMEOUT must stay low
meas tran timeout_max_v max v(timeout)
echo "timeout_max_v = $&timeout_max_v"
.endc

.end
