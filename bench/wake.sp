wake: EN to READY from the power-down operating point, free and clamped
* ----------------------------------------------------------------------------
* wake.sp                                     Wake time and tank amplitude
* ----------------------------------------------------------------------------
* bank code 8, gate held closed, 50 uV imbalance at the EN edge
.param en_at=5n en_op=0 code=8 gate_open=0 kick=0.215u
.include fixture.cir

* ---------------------------------------------------------------- slow wake
* The free wake settles within a few ns, long before the comparator answers,
* so its amplitude at READY is the settled one. A second wake, in the nominal
* run only, clamps the tank with an NMOS across TP and TN and lets the
* amplitude grow at about 1 mV/ns through the threshold region.
*
* An NMOS gate driven from the bench's rails barely conducts at the tank's
* common mode. The clamp's gate is therefore set a drop below a replica biased
* at that common mode, so the clamped amplitude follows the drop, at 1 to
* 2.5 V a volt, and not the clamp's threshold at the corner.
*
* In the free wake the clamp hangs on 1e15 ohm links and its ramp starts after
* the run ends, so neither its load nor its breakpoints reach that wake.
.param slow_wake = 0
.param r_link    = {slow_wake ? 1m : 1e15}
.csparam mm_run  = {MC_MM_SWITCH}

* The tank breaks loose near a drop of -0.13 V and stays held at -0.5 V. With
* the 6.0 mA tail the amplitude grows at 0.67 to 0.91 mV/ns at READY over the
* corners and crossings. A stronger core reaches READY on slope_start, faster,
* so it needs v_start and v_low lower.

* drop below the replica, held, ramped in three slopes (V/s), then off
.param i_replica   = 10u
.param t_release   = {slow_wake ? 25n : 1}
.param t_fast      = 20n
.param v_hold      = -0.5
.param v_start     = -0.06
.param v_low       = -0.02
.param v_knee      = 0.10
.param v_end       = 0.28
.param v_off       = 1.0
.param slope_start = 1e6
.param slope_low   = 0.4e6
.param slope_high  = 0.7e6
.param t_low       = {t_release + t_fast + (v_low - v_start) / slope_start}
.param t_knee      = {t_low + (v_knee - v_low) / slope_low}
.param t_end       = {t_knee + (v_end - v_knee) / slope_high}
.csparam t_slow    = {t_end + 40n}

* links to the tank
Rlp     xdut.tp cp      {r_link}
Rln     xdut.tn cn      {r_link}

* clamp
Xclamp  cp      clg     cn      0  sky130_fd_pr__nfet_01v8_lvt W=100 L=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38   $ about 58 to 95 mS held, 5 times that at release

* replica and common-mode sense
Xrep    rg      rg      tcm     0  sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58           $ one finger of the clamp
Xcsp    cp      tcm     0  sky130_fd_pr__res_high_po W=0.69 L=100 mult=1 m=1                                       $ 46 kohm, 0.2 % of the tank's loss
Xcsn    cn      tcm     0  sky130_fd_pr__res_high_po W=0.69 L=100 mult=1 m=1

* The replica's bias leaves the common-mode node and returns into it, so the
* sense resistors carry no DC current.
Irep    tcm     rg      {i_replica}
Vdrop   rg      clgs    pwl(0 {v_hold} {t_release} {v_hold} {t_release + t_fast} {v_start}
+                           {t_low} {v_low} {t_knee} {v_knee} {t_end} {v_end} {t_end + 10n} {v_off})
Rclg    clgs    clg     1k

.save v(xdut.tp) v(xdut.tn) v(en) v(xdut.biasok) v(ready) v(xdut.xcore.ns) v(vdd)
.save v(xdut.xcore.b0p) v(xdut.xcore.b0n) v(xdut.xcore.b1p) v(xdut.xcore.b1n)
.save v(xdut.xcore.b2p) v(xdut.xcore.b2n)

.control
* The mismatch runs feed the amplitude and bank-node rows only, so their
* free wake ends at 60 ns, with every window taken back from its end. The
* settled amplitude over 55 to 60 ns lies 0.1 to 1.1 mV above the one over
* 75 to 80 ns, and the bank nodes' peak over 40 to 60 ns 1.2 to 3.1 mV above
* the one over 60 to 80 ns, at tt, slow, fast and both crossings (nominal
* runs of this bench, schematic). The frequency figures of a mismatch run
* come from 48 ns on and are judged by no row.
if mm_run = 0
    tran 5p 80n 0 10p
else
    tran 5p 60n 0 10p
end
let t_stop  = time[length(time) - 1]
let t_last5 = t_stop - 5n
let t_freq  = t_stop - 12n
let t_peaks = t_stop - 20n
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
meas tran vd_max_end max vd from=$&t_last5 to=$&t_stop
meas tran vd_min_end min vd from=$&t_last5 to=$&t_stop
let amp_settled_v = (vd_max_end - vd_min_end) / 2

* frequency over ten periods after READY and at the end
meas tran t_r0  when vd=0 rise=1  td=$&t_rdy
meas tran t_r10 when vd=0 rise=11 td=$&t_rdy
meas tran t_s0  when vd=0 rise=1  td=$&t_freq
meas tran t_s10 when vd=0 rise=11 td=$&t_freq
let f_ready    = 10 / (t_r10 - t_r0)
let f_settled  = 10 / (t_s10 - t_s0)
let f_error_at_ready_pct = abs(f_ready - f_settled) / f_settled * 100
let f_settled_ghz = f_settled * 1e-9

* headroom and start-up
meas tran tail_vds_v avg v(xdut.xcore.ns) from=$&t_last5 to=$&t_stop
meas tran vdiff_at_biasok_v find vd at=$&t_bok

* inner nodes of the off bits 0 to 2 at code 8, settled
meas tran peak_b0p max v(xdut.xcore.b0p) from=$&t_peaks to=$&t_stop
meas tran peak_b0n max v(xdut.xcore.b0n) from=$&t_peaks to=$&t_stop
meas tran peak_b1p max v(xdut.xcore.b1p) from=$&t_peaks to=$&t_stop
meas tran peak_b1n max v(xdut.xcore.b1n) from=$&t_peaks to=$&t_stop
meas tran peak_b2p max v(xdut.xcore.b2p) from=$&t_peaks to=$&t_stop
meas tran peak_b2n max v(xdut.xcore.b2n) from=$&t_peaks to=$&t_stop
meas tran vdd_end avg v(vdd) from=$&t_peaks to=$&t_stop
compose bank_peaks values $&peak_b0p $&peak_b0n $&peak_b1p $&peak_b1n $&peak_b2p $&peak_b2n
let bank_node_peak_v = vecmax(bank_peaks)
let bank_node_over_vdd_v = bank_node_peak_v - vdd_end

echo "t_ready_ns = $&t_ready_ns"
echo "t_bias_ns = $&t_bias_ns"
echo "amp_at_ready_v = $&amp_at_ready_v"
echo "amp_settled_v = $&amp_settled_v"
echo "f_settled_ghz = $&f_settled_ghz"
echo "f_error_at_ready_pct = $&f_error_at_ready_pct"
echo "tail_vds_v = $&tail_vds_v"
echo "vdiff_at_biasok_v = $&vdiff_at_biasok_v"
echo "bank_node_peak_v = $&bank_node_peak_v"
echo "bank_node_over_vdd_v = $&bank_node_over_vdd_v"

* ---------------------------------------------------------------- slow wake
* The measures take names of their own, so a READY that never rises leaves
* no value of the free wake behind. A 5 ps step moved amp_at_ready_v by
* 0.1 mV at slow_rlow and took a third longer. The run stops once READY is
* past 1.2 V, above its 0.9 V measure at every supply, since nothing after
* READY is measured; a READY that never rises runs on to t_slow and leaves
* no value.
if mm_run = 0
    alterparam slow_wake = 1
    reset
    stop when v(ready) > 1.2
    tran 10p $&t_slow
    let vd = v(xdut.tp) - v(xdut.tn)

    * EN to READY
    meas tran slow_t_en  when v(en)=0.9 rise=1
    meas tran slow_t_rdy when v(ready)=0.9 rise=1
    let slow_ready_ns = (slow_t_rdy - slow_t_en) * 1e9

    * amplitude over the cycle before READY and 20 ns earlier
    let slow_t_before = slow_t_rdy - 0.45e-9
    let slow_t_early  = slow_t_rdy - 20.45e-9
    let slow_t_early_end = slow_t_rdy - 20e-9
    meas tran slow_max_rdy   max vd from=$&slow_t_before to=$&slow_t_rdy
    meas tran slow_min_rdy   min vd from=$&slow_t_before to=$&slow_t_rdy
    meas tran slow_max_early max vd from=$&slow_t_early  to=$&slow_t_early_end
    meas tran slow_min_early min vd from=$&slow_t_early  to=$&slow_t_early_end
    let slow_amp_v   = (slow_max_rdy - slow_min_rdy) / 2
    let slow_early_v = (slow_max_early - slow_min_early) / 2
    let slow_growth_mv_per_ns = (slow_amp_v - slow_early_v) * 1e3 / 20

    echo "amp_at_ready_v = $&slow_amp_v"
    echo "slow_ready_ns = $&slow_ready_ns"
    echo "slow_growth_mv_per_ns = $&slow_growth_mv_per_ns"
end
.endc

.end
