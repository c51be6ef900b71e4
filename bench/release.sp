release: CLK duty and lag with the gate_en rise swept over one CK period
* ----------------------------------------------------------------------------
* release.sp                         Clock release swept over one CK period
* ----------------------------------------------------------------------------

.include release.cir

.save v(gate_en) v(clk) v(vdd) v(ck) v(tp)

.control
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------- sweep
* one transient per step, each from the power-down operating point; the
* window deck bisects the step at which the first CLK edge moves by a period
let k = 0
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
    let k = k + 1
end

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
