release: CLK duty and lag with the gate_en rise swept over one CK period
* ----------------------------------------------------------------------------
* release.sp                         Clock release swept over one CK period
* ----------------------------------------------------------------------------

* tank at 2.44 GHz
* Each side swings 0.25 V (0.5 V differential, the least amplitude at READY)
* rather than the 0.54 V settled at slow, because the smaller swing gives the
* buffer its slowest input edge. The common mode is the settled one at slow.
.param amp   = 0.25
.param vcm   = 0.99
.param ftank = 2.44e9

* gate flip-flop clock edge, moved by step * 20 ps
* The buffer's bias has settled 40 ns after the tank starts, so the edge comes
* then and only the last 11 ns of each run are kept.
.param tref  = 60n
.param step  = 0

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
Xbuf    tp  eni enb ck  vdd 0               rantank_buffer
Xload   tn  eni enb vdd 0                   rantank_buffer_load
Xgate   ck  gate_en eni enb clk vdd 0       rantank_clkgate

* wires and CLK load
Cwck    ck      0       15f
Cwclk   clk     0       10f
Cclk    clk     0       50f

* REFCLK edge through 50 ohm, gated by EN as in the top cell
Vrc     rcin    0       pwl(0 0 {tref + step * 20p} 0 {tref + step * 20p + 0.5n} {vdd})
Rrc     rcin    refclk  50
XRG     refclk  eni 0 0 vdd vdd refg  sky130_fd_sc_hd__and2_1

* clock pins of the sequencer's other ten flip-flops
Crefg   refg    0       18f

* gate flip-flop of the sequencer, reset by EN
XTIE    0 0 vdd vdd hi lo  sky130_fd_sc_hd__conb_1
XFF     refg hi eni 0 0 vdd vdd gate_en  sky130_fd_sc_hd__dfrtp_1

.save v(gate_en) v(clk) v(vdd) v(ck) v(tp)

.control
set wr_singlescale
set wr_vecnames

* one transient per step, each from the power-down operating point
let k = 0
repeat 21
    alterparam step = $&k
    reset
    tran 5p 69n 58n

    let gate_en = v(gate_en)
    let clk     = v(clk)
    let vdd     = v(vdd)
    wrdata release_{$&k}.txt gate_en clk vdd

    let k = k + 1
end

* CK and the buffer input in the last step, before the release
meas tran vdd_v avg v(vdd) from=58n to=60n
let half = vdd_v / 2
meas tran ck_rise1 when v(ck)=$&half rise=1 td=58n
meas tran ck_fall1 when v(ck)=$&half fall=1 td=$&ck_rise1
meas tran ck_rise2 when v(ck)=$&half rise=2 td=58n
meas tran tp_max max v(tp) from=58n to=60n
meas tran tp_min min v(tp) from=58n to=60n
let ck_duty_pct = (ck_fall1 - ck_rise1) / (ck_rise2 - ck_rise1) * 100
let tp_amp_v    = (tp_max - tp_min) / 2

echo "ck_duty_pct = $&ck_duty_pct"
echo "tp_amp_v = $&tp_amp_v"
.endc

.end
