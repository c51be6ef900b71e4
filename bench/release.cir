* ----------------------------------------------------------------------------
* release.cir                 Clock release on a driven tank, for two decks
* ----------------------------------------------------------------------------
* The release deck sweeps the gate flip-flop's clock edge over one CK period
* in 20 ps steps, and the window deck bisects it to the flip. Both include
* this circuit, so they judge the same release.

* tank at 2.44 GHz
* Each side swings 0.25 V (0.5 V differential, the least amplitude at READY)
* rather than the 0.54 V settled at slow, because the smaller swing gives the
* buffer its slowest input edge. The common mode is the settled one at slow.
.param amp   = 0.25
.param vcm   = 0.99
.param ftank = 2.44e9

* gate flip-flop clock edge, moved by step * 20 ps plus shift fs
* The buffer's bias has settled 40 ns after the tank starts, so the edge comes
* then and only the last 11 ns of each run are kept. The shift is in whole fs
* because the control language prints numbers to six digits.
.param tref  = 60n
.param step  = 0
.param shift = 0

* supply
Vdd     vdd     0       {vdd}

* tank through half its parallel resistance on each side
Vtp     tps     0       sin({vcm} {amp} {ftank} 20n 0 0)
Vtn     tns     0       sin({vcm} {amp} {ftank} 20n 0 180)
Rtp     tps     tp      75
Rtn     tns     tn      75

* EN through 100 ohm and the kit inverters of the top cell
Ven     enin    0       pwl(0 0 5n 0 5.1n {vdd})
Ren     enin    en      100
XE1     en      0 0 vdd vdd enb  sky130_fd_sc_hd__inv_2
XE2     enb     0 0 vdd vdd eni  sky130_fd_sc_hd__inv_4

* buffer, load replica and clock gate
Xbuf    tp  eni enb ck clk gate vdd 0      rantank_buffer
Xload   tn  eni enb vdd 0                   rantank_buffer_load
Xgate   ck  gate_en eni enb clk gate vdd 0 rantank_clkgate

* wires and CLK load
Cwck    ck      0       15f
Cwclk   clk     0       10f
Cclk    clk     0       50f

* REFCLK edge through 50 ohm, gated by EN as in the top cell
Vrc     rcin    0       pwl(0 0 {tref + step * 20p + shift * 1f} 0 {tref + step * 20p + shift * 1f + 0.5n} {vdd})
Rrc     rcin    refclk  50
XRG     refclk  eni 0 0 vdd vdd refg  sky130_fd_sc_hd__and2_1

* clock pins of the sequencer's other ten flip-flops
Crefg   refg    0       18f

* gate flip-flop of the sequencer, reset by EN
XTIE    0 0 vdd vdd hi lo  sky130_fd_sc_hd__conb_1
XFF     refg hi eni 0 0 vdd vdd gate_en  sky130_fd_sc_hd__dfrtp_1


* KLU took 11 % less time than the default solver on the sweep, with the same
* figures (slow, schematic). ngspice's default charge tolerance, in place of
* the 1e-16 C that the configuration sets, then took 188 s against 236 s on
* the sweep and 161 s against 201 s on the bisection, and moved
* duty_worst_pct from 51.873 to 51.806 % and window_duty_pct from 51.876 to
* 51.866 % (slow, schematic).
.option klu chgtol=1e-14
