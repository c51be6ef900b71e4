tune: oscillation frequency over the 16 bank codes
* ----------------------------------------------------------------------------
* tune.sp                                      Frequency over the bank codes
* ----------------------------------------------------------------------------
* bank code set by the loop below, gate held closed
.param en_at=1n en_op=0 code=0 gate_open=0 kick=0.215u
.include fixture.cir

.save v(xdut.tp) v(xdut.tn)

* ngspice's default charge tolerance, in place of the 1e-16 C that the
* configuration sets, took 25 % less time and lowered the band's ends by 0.7
* and 1.7 MHz and f_best_ghz by 1.3 MHz (tt, schematic)
.option chgtol=1e-14

.control
echo "code freq_hz" > tune.txt

* The frequency is taken over 12 periods once the amplitude has settled,
* about 8 ns after READY at the slowest corner.
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alterparam code = $code
    reset

    tran 5p 36n 0 10p
    let vd = v(xdut.tp) - v(xdut.tn)
    meas tran t_first when vd=0 rise=1  td=28n
    meas tran t_last  when vd=0 rise=13 td=28n
    let freq = 12 / (t_last - t_first)
    echo "$code $&freq" >> tune.txt
    destroy
end
.endc

.end
