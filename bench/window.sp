window: CLK duty either side of the retiming flip, gate_en bisected to 10 fs
* ----------------------------------------------------------------------------
* window.sp                          Clock release at the retiming flip
* ----------------------------------------------------------------------------
* The gate flip-flop's clock edge is moved over one CK period, and the delay
* at which the first CLK edge comes one CK period later is bisected to 10 fs.
* The traces of the last delay before that flip and the first after it are
* kept for window.tcl. Within one period the first edge moves by a period
* once only, so the bisection has one answer.

.include release.cir

.save v(gate_en) v(clk) v(vdd) v(ck)

.control
set wr_singlescale
set wr_vecnames

* Delays are in whole fs, passed as 20 ps steps plus a shift below 20000 fs,
* because the control language prints numbers to six digits. Values pass
* from run to run in vectors made here, in the const plot.
let lo        = 0
let hi        = 0
let mid       = 0
let rise_ref  = 0
let period    = 0

* ---------------------------------------------------------------- early bound
* delay 0: the first CLK edge and the CK period that the flip is judged by
alterparam step  = 0
alterparam shift = 0
reset
tran 5p 69n 58n 10p
let half = mean(v(vdd)) / 2
let clk_first = -1
meas tran clk_first when v(clk)=$&half rise=1
if clk_first < 0
    echo "window: no CLK rise at a delay of 0"
    quit 1
end
meas tran ck_a when v(ck)=$&half rise=1 td=58n
meas tran ck_b when v(ck)=$&half rise=2 td=58n
let period   = ck_b - ck_a
let rise_ref = clk_first
let hi       = ceil(period * 1e15)
let gate_en  = v(gate_en)
let clk      = v(clk)
let vdd      = v(vdd)
wrdata window_lo.txt gate_en clk vdd

* ---------------------------------------------------------------- late bound
* one CK period later the edge lands at the same CK phase, one period on
let whole = floor(hi / 20000)
let part  = hi - whole * 20000
alterparam step  = $&whole
alterparam shift = $&part
reset
tran 5p 69n 58n 10p
let half = mean(v(vdd)) / 2
let clk_first = -1
meas tran clk_first when v(clk)=$&half rise=1
if clk_first < 0
    echo "window: no CLK rise at a delay of one CK period"
    quit 1
end
if clk_first - rise_ref < period / 2
    echo "window: the first CLK edge does not move by a CK period over one period of delay"
    quit 1
end
let gate_en = v(gate_en)
let clk     = v(clk)
let vdd     = v(vdd)
wrdata window_hi.txt gate_en clk vdd

* ---------------------------------------------------------------- bisection
while hi - lo > 10
    let mid   = floor((lo + hi) / 2)
    let whole = floor(mid / 20000)
    let part  = mid - whole * 20000
    alterparam step  = $&whole
    alterparam shift = $&part
    reset
    tran 5p 69n 58n 10p
    let half = mean(v(vdd)) / 2
    let clk_first = -1
    meas tran clk_first when v(clk)=$&half rise=1
    if clk_first < 0
        echo "window: no CLK rise at a delay of $&mid fs"
        quit 1
    end
    let gate_en = v(gate_en)
    let clk     = v(clk)
    let vdd     = v(vdd)
    if clk_first - rise_ref > period / 2
        let hi = mid
        wrdata window_hi.txt gate_en clk vdd
    else
        let lo = mid
        wrdata window_lo.txt gate_en clk vdd
    end
end
let window_delay_ps = lo / 1000
let window_width_fs = hi - lo
echo "window_delay_ps = $&window_delay_ps"
echo "window_width_fs = $&window_width_fs"
.endc

.end
