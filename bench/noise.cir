* ----------------------------------------------------------------------------
* noise.cir                            Circuit of the phase noise bench
* ----------------------------------------------------------------------------
* bank code 7, the code nearest the band centre at tt; EN high at the
* operating point and rising at 1 ns in a transient
.param en_at=1n en_op={vdd} code=7 gate_open=0 kick=0
.include fixture.cir

* probe across the tank, which also gives the 50 uV kick of a transient
Iprobe  xdut.tp xdut.tn dc 0 ac 1 pwl(0 0 1n 0 1.01n 0.215u 2n 0.215u 2.01n 0)
