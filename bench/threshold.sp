threshold: READY threshold of the detector and comparator on a 2.44 GHz tank signal
* ----------------------------------------------------------------------------
* threshold.sp                              READY thresholds and hysteresis
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- parameters
* Running tank common mode at each corner, the mean of (tp + tn)/2 from 60 to
* 80 ns of the wake bench (schematic, code 8). It was taken from a copy of
* bench/wake.sp with that average added, run as `signoff sim CONFIG wake
* --corner CORNER --samples 0`:
*   tt    1.80 V   1.2387 V
*   slow  1.62 V   0.9907 V
*   fast  1.98 V   1.4785 V
* The value is picked by supply, so a run at another pairing of supply and
* process must set vcm_tank from a wake run of its own. A shift of 50 mV moves
* the thresholds by about 3 mV at tt.
.param vcm_tank  = {vdd < 1.71 ? 0.9907 : (vdd < 1.89 ? 1.2387 : 1.4785)}
.param cm_offset = 0

* LO source and amplitude ramps
* Near its trip point the comparator settles with a delay of about 7 ns, so
* each threshold trails the amplitude by the ramp rate times that delay. The
* amplitude is therefore ramped up and down twice, first at twice the rate and
* then at the rate, and each threshold is extrapolated to a static input as
* twice the slow figure less the fast one. Without it the lag (3 to 5 mV a
* threshold at 1 mV/ns) would count twice in the hysteresis.
.param f_lo      = 2.44g
.param r_tank    = 75
.param a_low     = 0.4
.param a_high    = 0.95
.param t_start   = 30n
.param t_ramp    = 550n
.param t_hold    = 5n

* ---------------------------------------------------------------- supplies
Vdd     vdd     0       {vdd}
Vsup    vsup    0       {vdd}

* reference current from the bench's own supply
Iref0   mir     0       100u
XPM0    mir     mir     vsup vsup  sky130_fd_pr__pfet_01v8 W=40 L=1 nf=4 ad=4.06 as=5.8 pd=24.32 ps=30.4
XPM1    iref    mir     vsup vsup  sky130_fd_pr__pfet_01v8 W=40 L=1 nf=4 ad=4.06 as=5.8 pd=24.32 ps=30.4

* EN through 100 ohm
Ven     enin    0       pwl(0 0 5n 0 5.1n {vdd})
Ren     enin    en      100

* ---------------------------------------------------------------- blocks
* enable through kit cells, as in the top cell
XE1     en      0 0 vdd vdd enb  sky130_fd_sc_hd__inv_2
XE2     enb     0 0 vdd vdd eni  sky130_fd_sc_hd__inv_4

Xbias   eni enb iref vtail vbdet vbcmp biasok vdd 0      rantank_bias
Xdet    tp tn biasok vbdet vpk vref vdd 0               rantank_detector
Xcmp    vpk vref biasok vbcmp ready vdd 0               rantank_comparator

* tail gate line, loaded by a copy of the core's tail device
RWT     vtail   vtailc  sky130_fd_pr__res_generic_m1 W=0.5 L=200 m=1
Cwt     vtailc  0       25f
XMT     0 vtailc 0 0  sky130_fd_pr__nfet_01v8 L=0.5 W=460 nf=46 ad=66.7 as=69.6 pd=473.34 ps=493.92

* READY wire and the D pin of the sequencer's first synchroniser stage
Cwrdy   ready   0       10f
XSY     0 ready eni 0 0 vdd vdd sync  sky130_fd_sc_hd__dfrtp_1

* ---------------------------------------------------------------- LO source
* Each side is fed through the impedance of the tank at resonance. The tank
* settles near 150 ohm differential with its 4.6 mA tail, so each side gets
* 75 ohm.
Venv    env     0       pwl(0 0 {t_start - 5n} 0 {t_start} {a_low}
+                           {t_start + t_ramp / 2} {a_high}
+                           {t_start + t_ramp / 2 + t_hold} {a_high}
+                           {t_start + t_ramp + t_hold} {a_low}
+                           {t_start + t_ramp + 2 * t_hold} {a_low}
+                           {t_start + 2 * t_ramp + 2 * t_hold} {a_high}
+                           {t_start + 2 * t_ramp + 3 * t_hold} {a_high}
+                           {t_start + 3 * t_ramp + 3 * t_hold} {a_low})
Btp     tps     0       V = {vcm_tank} + {cm_offset} + 0.5 * v(env) * sin({6.283185307 * f_lo} * time)
Btn     tns     0       V = {vcm_tank} + {cm_offset} - 0.5 * v(env) * sin({6.283185307 * f_lo} * time)
Rtp     tps     tp      {r_tank}
Rtn     tns     tn      {r_tank}

.save v(tp) v(tn) v(ready) v(vdd)
.csparam t_stop   = {t_start + 3 * t_ramp + 4 * t_hold}
.csparam t_second = {t_start + t_ramp + 2 * t_hold}
.csparam t_cycle = {1 / f_lo}

* ---------------------------------------------------------------- measures
.control
tran 10p $&t_stop

let vd = v(tp) - v(tn)
meas tran vdd_v avg v(vdd) from=0 to=1n
let v_half = vdd_v / 2

* amplitude over the LO cycle before each READY crossing, first pass fast,
* second pass slow, each crossing looked for within its own pass
let t_cycle_v = t_cycle
let t_from_1  = 0
let t_from_2  = t_second
foreach pass 1 2
    let t_from = t_from_$pass
    meas tran t_rise when v(ready)=$&v_half rise=1 td=$&t_from
    meas tran t_fall when v(ready)=$&v_half fall=1 td=$&t_from
    let t_rise_start = t_rise - t_cycle_v
    let t_fall_start = t_fall - t_cycle_v
    meas tran vd_max_rise max vd from=$&t_rise_start to=$&t_rise
    meas tran vd_min_rise min vd from=$&t_rise_start to=$&t_rise
    meas tran vd_max_fall max vd from=$&t_fall_start to=$&t_fall
    meas tran vd_min_fall min vd from=$&t_fall_start to=$&t_fall
    let rise_$pass = (vd_max_rise - vd_min_rise) / 2
    let fall_$pass = (vd_max_fall - vd_min_fall) / 2
end

let v_rise_v     = 2 * rise_2 - rise_1
let v_fall_v     = 2 * fall_2 - fall_1
let hysteresis_v = v_rise_v - v_fall_v
let lag_mv       = (rise_1 - rise_2) * 1e3

echo "v_rise_v = $&v_rise_v"
echo "v_fall_v = $&v_fall_v"
echo "hysteresis_v = $&hysteresis_v"
echo "v_rise_ramp_v = $&rise_2"
echo "v_fall_ramp_v = $&fall_2"
echo "lag_mv = $&lag_mv"
.endc

.end
