duty: duty cycle of CLK into 50 fF once the duty loop has settled
* ----------------------------------------------------------------------------
* duty.sp                                  Buffered clock duty cycle
* ----------------------------------------------------------------------------
* bank code 7, gate held open so that CLK runs
.param en_at=5n en_op=0 code=7 gate_open=1 kick=0.215u
.include fixture.cir

.save v(clk) v(vdd)

.control
* the loop is within 0.05 % of its final duty 55 ns after EN, so only the
* last 10 ns are kept
tran 5p 80n 70n

let clk = v(clk)
let vdd = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata duty.txt clk vdd
.endc

.end
