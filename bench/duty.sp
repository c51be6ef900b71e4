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

* The configuration's charge tolerance of 1e-16 C stays here: against a run
* with reltol at 1e-4, the worst sample at slow read 0.03 % high with it and
* 0.10 % low with ngspice's default of 1e-14 C, which took about a fifth less
* time (rantank design failures, section 1.35)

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
