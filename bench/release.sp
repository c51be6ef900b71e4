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

.save v(gate_en) v(clk) v(vdd) v(ck) v(tp)

.control
set wr_singlescale
set wr_vecnames

* state across runs, made before the first run so it lives in the const plot
let k         = 0
let period    = 0
let rise_last = 0
let rise_ref  = 0
let flip      = -1
let lo        = 0
let hi        = 20000
let mid       = 0
let base      = 0

* ---------------------------------------------------------------- sweep

* one transient per step, each from the power-down operating point
repeat 21
    alterparam step = $&k
    reset
    tran 5p 69n 58n 10p

    let gate_en = v(gate_en)
    let clk     = v(clk)
    let vdd     = v(vdd)
    wrdata release_{$&k}.txt gate_en clk vdd

    * first CLK rise, with a sentinel because a failed measure keeps no value
    let half = mean(v(vdd)) / 2
    let clk_first = -1
    meas tran clk_first when v(clk)=$&half rise=1
    if clk_first < 0
        echo "release: step $&k has no CLK rise"
        quit 1
    end
    if k = 0
        meas tran ck_a when v(ck)=$&half rise=1 td=58n
        meas tran ck_b when v(ck)=$&half rise=2 td=58n
        let period = ck_b - ck_a
    end

    * the step whose first CLK edge comes one CK period later than the last
    if k > 0
        if flip < 0
            if clk_first - rise_last > period / 2
                let flip = k
                wrdata window_hi.txt gate_en clk vdd
            end
        end
    end
    if flip < 0
        let rise_ref = clk_first
        wrdata window_lo.txt gate_en clk vdd
    end
    let rise_last = clk_first

    let k = k + 1
end

* The 21 steps span 400 ps, 9.8 ps short of a CK period, so a flip in that
* gap needs one more step. Its trace stays out of the sweep's files.
if flip < 0
    alterparam step = 21
    reset
    tran 5p 69n 58n 10p

    let half = mean(v(vdd)) / 2
    let clk_first = -1
    meas tran clk_first when v(clk)=$&half rise=1
    if clk_first < 0
        echo "release: step 21 has no CLK rise"
        quit 1
    end
    if clk_first - rise_last > period / 2
        let flip = 21
        let gate_en = v(gate_en)
        let clk     = v(clk)
        let vdd     = v(vdd)
        wrdata window_hi.txt gate_en clk vdd
    end
end
if flip < 0
    echo "release: the first CLK edge never moves by a CK period"
    quit 1
end

* ---------------------------------------------------------------- bisection

* gate_en delay halved to 10 fs between the steps either side of the flip
let base = flip - 1
alterparam step = $&base
while hi - lo > 10
    let mid = floor((lo + hi) / 2)
    alterparam shift = $&mid
    reset
    tran 5p 69n 58n 10p

    let gate_en = v(gate_en)
    let clk     = v(clk)
    let vdd     = v(vdd)

    let half = mean(v(vdd)) / 2
    let clk_first = -1
    meas tran clk_first when v(clk)=$&half rise=1
    if clk_first < 0
        echo "release: no CLK rise at a shift of $&mid fs"
        quit 1
    end

    if clk_first - rise_ref > period / 2
        let hi = mid
        wrdata window_hi.txt gate_en clk vdd
    else
        let lo = mid
        wrdata window_lo.txt gate_en clk vdd
    end
end

let window_delay_ps = base * 20 + lo / 1000
let window_width_fs = hi - lo
echo "window_delay_ps = $&window_delay_ps"
echo "window_width_fs = $&window_width_fs"

* ---------------------------------------------------------------- CK

* CK and the buffer input in the last run, before the release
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
