core: settled amplitude of the drawn core alone with its spiral
* ----------------------------------------------------------------------------
* core.sp                             Drawn core alone with its spiral
* ----------------------------------------------------------------------------
.include ../build/rantank_spiral.spice

.param code = 7
.param kick = 0.215u

* supplies
Vdd     vdd     0       {vdd}

* tail gate from a 100 uA diode, one tail finger as in rantank_bias
Iref    vdd     vtail   100u
XMD     vtail   vtail   0 0  sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ 60 copies in the tail for 6.0 mA

* bias good at 2 ns, which also fires the core's own kick
Vbok    biasok  0       pwl(0 0 2n 0 2.1n {vdd})

* bank code
Vc3     c3      0       {floor(code / 8) * vdd}
Vc2     c2      0       {(floor(code / 4) - 2 * floor(code / 8)) * vdd}
Vc1     c1      0       {(floor(code / 2) - 2 * floor(code / 4)) * vdd}
Vc0     c0      0       {(code - 2 * floor(code / 2)) * vdd}

* core and spiral, 50 um of 10 um met5 each way as in the macro
Xdut    tp tn vtail biasok c3 c2 c1 c0 vdd 0  rantank_core
Xspiral sp sn 0  rantank_spiral
RWP     tp      sp      sky130_fd_pr__res_generic_m5 W=10 L=50 m=1
RWN     tn      sn      sky130_fd_pr__res_generic_m5 W=10 L=50 m=1

* 50 uV imbalance with the bias-good edge
Ikick   0       tp      pwl(0 0 2n 0 2.01n {kick} 3n {kick} 3.01n 0)

.save v(tp) v(tn)

.control
tran 5p 40n 0 10p
let t_stop  = time[length(time) - 1]
let t_last5 = t_stop - 5n
let vd = v(tp) - v(tn)

* settled amplitude over the last 5 ns
meas tran vd_max_end max vd from=$&t_last5 to=$&t_stop
meas tran vd_min_end min vd from=$&t_last5 to=$&t_stop
let amp_settled_v = (vd_max_end - vd_min_end) / 2
echo "amp_settled_v = $&amp_settled_v"
.endc

.end
