duty: duty cycle of every CLK cycle from the gate's opening, into 50 fF
* ----------------------------------------------------------------------------
* duty.sp                                  Buffered clock duty cycle
* ----------------------------------------------------------------------------
* bank code 7, gate closed as the reset sequencer holds it
.param en_at=5n en_op=0 code=7 gate_open=0 kick=0.215u
.include fixture.cir

* gate opened at the earliest that the sequencer opens it, READY plus two
* REFCLK periods, about 85 ns after EN
.param t_open = {en_at + 85n}
.param t_stop = {en_at + 105n}
.csparam t_open = {t_open}
.csparam t_stop = {t_stop}
.csparam t_keep = {t_open - 1n}

.save v(clk) v(vdd)

.control
stop when time = $&t_open
tran 5p $&t_stop $&t_keep 10p
alter vgate dc = 0
resume

let clk = v(clk)
let vdd = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata duty.txt clk vdd
.endc

.end
