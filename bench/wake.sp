wake: EN to READY from the power-down operating point
* ----------------------------------------------------------------------------
* wake.sp                                     Wake time and tank amplitude
* ----------------------------------------------------------------------------
* bank code 8, gate held closed, 50 uV imbalance at the EN edge
.param en_at=5n en_op=0 code=8 gate_open=0 kick=0.215u
.include fixture.cir

.save v(xdut.tp) v(xdut.tn) v(en) v(xdut.biasok) v(ready) v(xdut.xcore.ns)

.control
tran 5p 80n
let vd = v(xdut.tp) - v(xdut.tn)

* wake timing
meas tran t_en  when v(en)=0.9 rise=1
meas tran t_bok when v(xdut.biasok)=0.9 rise=1
meas tran t_rdy when v(ready)=0.9 rise=1
let t_ready_ns = (t_rdy - t_en) * 1e9
let t_bias_ns  = (t_bok - t_en) * 1e9

* amplitude over the cycle before READY and at the end
let t_before = t_rdy - 0.45e-9
meas tran vd_max_rdy max vd from=$&t_before to=$&t_rdy
meas tran vd_min_rdy min vd from=$&t_before to=$&t_rdy
let amp_at_ready_v = (vd_max_rdy - vd_min_rdy) / 2
meas tran vd_max_end max vd from=75n to=80n
meas tran vd_min_end min vd from=75n to=80n
let amp_settled_v = (vd_max_end - vd_min_end) / 2

* frequency over ten periods after READY and at the end
meas tran t_r0  when vd=0 rise=1  td=$&t_rdy
meas tran t_r10 when vd=0 rise=11 td=$&t_rdy
meas tran t_s0  when vd=0 rise=1  td=68n
meas tran t_s10 when vd=0 rise=11 td=68n
let f_ready    = 10 / (t_r10 - t_r0)
let f_settled  = 10 / (t_s10 - t_s0)
let f_error_at_ready_pct = abs(f_ready - f_settled) / f_settled * 100
let f_settled_ghz = f_settled * 1e-9

* headroom and start-up
meas tran tail_vds_v avg v(xdut.xcore.ns) from=75n to=80n
meas tran vdiff_at_biasok_v find vd at=$&t_bok

echo "t_ready_ns = $&t_ready_ns"
echo "t_bias_ns = $&t_bias_ns"
echo "amp_at_ready_v = $&amp_at_ready_v"
echo "amp_settled_v = $&amp_settled_v"
echo "f_settled_ghz = $&f_settled_ghz"
echo "f_error_at_ready_pct = $&f_error_at_ready_pct"
echo "tail_vds_v = $&tail_vds_v"
echo "vdiff_at_biasok_v = $&vdiff_at_biasok_v"
.endc

.end
