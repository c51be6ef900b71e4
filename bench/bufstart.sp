bufstart: EN to the settled input bias of the LO buffer
* ----------------------------------------------------------------------------
* bufstart.sp                            Buffer bias start-up from EN
* ----------------------------------------------------------------------------
* bank code 7, gate held open so that CLK runs
.param en_at=5n en_op=0 code=7 gate_open=1 kick=0.215u
.include fixture.cir

.save v(en) v(xdut.xbuf.vctl)

.control
tran 5p 120n 0 10p

* integrator output, the DC of xin with a small LO ripple that settle.tcl averages out
let en   = v(en)
let bias = v(xdut.xbuf.vctl)
set wr_singlescale
set wr_vecnames
wrdata bufstart.txt en bias
.endc

.end
