threshold: static READY thresholds of the detector and comparator at 2.44 GHz
* ----------------------------------------------------------------------------
* threshold.sp                              READY thresholds and hysteresis
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- parameters
* oscillator for the common mode, bank code 8 with the gate held closed
* EN rises at 1 ns with a kick of about 5 mV on the tank, so the amplitude
* settles 8 ns sooner than from the wake bench's 50 uV at 5 ns. The running
* state does not depend on the kick.
.param en_at=1n en_op=0 code=8 gate_open=0 kick=20u
.include fixture.cir

* LO source, on the common mode that the oscillator's wake gives below, and
* off in the wake and the offset ramps
.param vcm      = 0
.param lo_on    = 0
.param f_lo     = 2.44g
.param r_tank   = 75

* amplitude ladder, 10 levels from 0.40 to 0.85 V
.param a_low    = 0.40
.param a_step   = 0.05
.param t_level  = 6n
.param t_edge   = 0.5n

* offset ramps, each brought from an end of the range to the start of its
* window in t_fast, and the points per ramp that set its time step
.param t_fast       = 100n
.param ramp_points  = 60

* offset range and three ramps across it at rates in V/ns, each over a window
* from lead below the last ramp's trip point to past above it (mirrored for a
* ramp down)
.param offset_low   = 0.2
.param offset_high  = 1.0
.param lead_1       = {offset_high - offset_low}
.param past_1       = 0
.param rate_1       = 0.4m
.param lead_2       = 30m
.param past_2       = 5m
.param rate_2       = 20u
.param lead_3       = 5m
.param past_3       = 1m
.param rate_3       = 1u

* ---------------------------------------------------------------- blocks
* reference current and EN of the sense path, held on
Isense  sense_mir   0           100u
XPS0    sense_mir   sense_mir   vdd vdd  sky130_fd_pr__pfet_01v8 W=40 L=1 nf=4 ad=4.06 as=5.8 pd=24.32 ps=30.4
XPS1    sense_iref  sense_mir   vdd vdd  sky130_fd_pr__pfet_01v8 W=40 L=1 nf=4 ad=4.06 as=5.8 pd=24.32 ps=30.4
Vsen    sense_enin  0           {vdd}
Rsen    sense_enin  sense_en    100

* enable through kit cells, as in the top cell
XSE1    sense_en    0 0 vdd vdd sense_enb  sky130_fd_sc_hd__inv_2
XSE2    sense_enb   0 0 vdd vdd sense_eni  sky130_fd_sc_hd__inv_4

Xbias   sense_eni sense_enb sense_iref vtail vbdet vbcmp biasok vdd 0   rantank_bias
Xdet    tp tn biasok vbdet vpk vtap vdd 0                           rantank_detector
Xcmp    vpk vtap biasok vbcmp sense_ready vdd 0                     rantank_comparator

* tail gate line, loaded by a copy of the core's tail device
RWT     vtail   vtailc  sky130_fd_pr__res_generic_m1 W=0.5 L=200 m=1
Cwt     vtailc  0       25f
XMT     0 vtailc 0 0  sky130_fd_pr__nfet_01v8 L=0.5 W=600 nf=60 ad=87 as=89.9 pd=617.4 ps=637.98

* READY wire and the D pin of the sequencer's first synchroniser stage
Cwrdy   sense_ready 0   10f
XSY     0 sense_ready sense_eni 0 0 vdd vdd sync  sky130_fd_sc_hd__dfrtp_1

* ---------------------------------------------------------------- LO source
* Each side is fed through half the tank's impedance at resonance, about
* 150 ohm differential at tt with the 6.0 mA tail.
Voffset offset  0       pwl(0 0 1 0)
Vamp    amp     0       pwl(0                          {a_low}
+                           {1 * t_level}              {a_low}
+                           {1 * t_level + t_edge}     {a_low + 1 * a_step}
+                           {2 * t_level}              {a_low + 1 * a_step}
+                           {2 * t_level + t_edge}     {a_low + 2 * a_step}
+                           {3 * t_level}              {a_low + 2 * a_step}
+                           {3 * t_level + t_edge}     {a_low + 3 * a_step}
+                           {4 * t_level}              {a_low + 3 * a_step}
+                           {4 * t_level + t_edge}     {a_low + 4 * a_step}
+                           {5 * t_level}              {a_low + 4 * a_step}
+                           {5 * t_level + t_edge}     {a_low + 5 * a_step}
+                           {6 * t_level}              {a_low + 5 * a_step}
+                           {6 * t_level + t_edge}     {a_low + 6 * a_step}
+                           {7 * t_level}              {a_low + 6 * a_step}
+                           {7 * t_level + t_edge}     {a_low + 7 * a_step}
+                           {8 * t_level}              {a_low + 7 * a_step}
+                           {8 * t_level + t_edge}     {a_low + 8 * a_step}
+                           {9 * t_level}              {a_low + 8 * a_step}
+                           {9 * t_level + t_edge}     {a_low + 9 * a_step}
+                           {10 * t_level}             {a_low + 9 * a_step})
Btp     tps     0       V = {vcm} + 0.5 * v(offset) + {0.5 * lo_on} * v(amp) * sin({6.283185307 * f_lo} * time)
Btn     tns     0       V = {vcm} - 0.5 * v(offset) - {0.5 * lo_on} * v(amp) * sin({6.283185307 * f_lo} * time)
Rtp     tps     tp      {r_tank}
Rtn     tns     tn      {r_tank}

.save v(xdut.tp) v(xdut.tn) v(tp) v(tn) v(offset) v(vpk) v(vtap) v(sense_ready) v(vdd)
.csparam a_low       = {a_low}
.csparam half        = {vdd / 2}
.csparam t_level     = {t_level}
.csparam t_cycle     = {1 / f_lo}
.csparam t_ladder    = {10 * t_level}
.csparam t_fast      = {t_fast}
.csparam ramp_points = {ramp_points}
.csparam offset_low  = {offset_low}
.csparam offset_high = {offset_high}
.csparam lead_1      = {lead_1}
.csparam past_1      = {past_1}
.csparam ramp_1      = {(lead_1 + past_1) / (rate_1 * 1e9)}
.csparam lead_2      = {lead_2}
.csparam past_2      = {past_2}
.csparam ramp_2      = {(lead_2 + past_2) / (rate_2 * 1e9)}
.csparam lead_3      = {lead_3}
.csparam past_3      = {past_3}
.csparam ramp_3      = {(lead_3 + past_3) / (rate_3 * 1e9)}

* KLU took 17 % less time than the default solver, and moved v_rise_v by
* 9 uV and hysteresis_v by 13 uV (tt, schematic)
.option klu

* ---------------------------------------------------------------- measures
.control
set wr_singlescale
set wr_vecnames

* common mode of the running tank
* The tank's common mode settles with a time constant near 4 ns once the
* amplitude has settled. Its average over 32 to 42 ns lies 0.5 mV (tt) and
* 0.1 mV (slow) above the average over 60 to 70 ns of a 70 ns wake from the
* small kick at 5 ns, which moves v_rise_v by 0.2 mV at most. A 20 ps step
* costs as much time as 10 ps, because the truncation error sets the step.
tran 10p 42n
let vcm_run = (v(xdut.tp) + v(xdut.tn)) / 2
let vd_run  = v(xdut.tp) - v(xdut.tn)
let vcm_tank_v = -1
meas tran vcm_tank_v avg vcm_run from=32n to=42n
meas tran vd_run_max max vd_run  from=32n to=42n
meas tran vd_run_min min vd_run  from=32n to=42n
let amp_wake_v = (vd_run_max - vd_run_min) / 2
echo "amp_wake_v = $&amp_wake_v"
if vcm_tank_v < 0
    echo "Error: no common mode from the oscillator's wake"
    quit 1
end
if amp_wake_v < a_low
    echo "Error: the oscillator swings $&amp_wake_v V after its wake, below the ladder, so it has not started"
    quit 1
end

* LO on that common mode, oscillator asleep from here on
alterparam vcm   = $&vcm_tank_v
alterparam lo_on = 1
alterparam en_at = 1
reset

* ---------------------------------------------------------------- ladder
* Levels of 6 ns give vdiff within 0.15 mV of levels of 12 ns (tt), and steps
* of 0.1 V left vdiff 0.5 mV short after 6 ns. The ladder stops at 0.85 V,
* above the 0.816 V limit of v_rise_v, and a trip point beyond it fails. The
* last four LO cycles of each level are averaged, and the peak is taken from
* the rms of the sine, which does not depend on where the time steps fall.
tran 20p $&t_ladder
let vdiff = v(vpk) - v(vtap)
let vd    = v(tp) - v(tn)
echo "time amp vdiff" > threshold_ladder.txt
let level = 1
repeat 10
    let t_to   = level * t_level
    let t_from = t_to - 4 * t_cycle
    meas tran ladder_vdiff avg vdiff from=$&t_from to=$&t_to
    meas tran ladder_rms   rms vd    from=$&t_from to=$&t_to
    let ladder_amp = sqrt(2) * ladder_rms
    echo "$&t_to $&ladder_amp $&ladder_vdiff" >> threshold_ladder.txt
    let level = level + 1
end

* ---------------------------------------------------------------- trip points
* Under ngbehavior=hsa, which signoff sets, a DC sweep did not follow the
* latch's two branches reliably (rantank design failures, section 1.12), so
* the offset is ramped in transients with the LO off. Near its trip point the
* comparator lags a ramp, by 4 to 7 mV of offset at 0.4 mV/ns, under 1 mV at
* 20 uV/ns and about 0.1 mV at 1 uV/ns, so each ramp narrows the window of
* the next. The last adds 0.03 mV of hysteresis at tt and 0.2 mV at slow.
* Every ramp starts at an end of the range, where READY has one state only,
* and keeps its window alone, so a trip point outside the window leaves no
* transition. The longest step is a ramp's length over ramp_points, and the
* step shrinks by itself where READY moves. The sweep files keep the last ramps for
* threshold.tcl.
* The sources are changed with alter and not through a reset. Values pass
* from run to run in shell variables, because a vector lives only in the plot
* of the run that made it.
alter @vamp[pwl] = [ 0 0 1 0 ]
set rise_near = $&offset_high
set fall_near = $&offset_low
set t_quick   = $&t_fast
foreach stage 1 2 3
    let t_stop      = t_fast + ramp_$stage
    let t_max       = ramp_$stage / ramp_points
    let rise_from   = $rise_near - lead_$stage
    let rise_to     = $rise_near + past_$stage
    let fall_from   = $fall_near + lead_$stage
    let fall_to     = $fall_near - past_$stage
    set t_stop      = $&t_stop
    set t_max       = $&t_max
    set offset_low  = $&offset_low
    set offset_high = $&offset_high
    set rise_from   = $&rise_from
    set rise_to     = $&rise_to
    set fall_from   = $&fall_from
    set fall_to     = $&fall_to

    alter @voffset[pwl] = [ 0 $offset_low $t_quick $rise_from $t_stop $rise_to ]
    tran $t_max $t_stop $t_quick
    let rise_offset = -1
    meas tran rise_offset find v(offset) when v(sense_ready)=$&half rise=1
    if rise_offset < 0
        echo "Error: READY does not rise between $rise_from and $rise_to V of offset"
        quit 1
    end
    set rise_near = $&rise_offset
    let offset = v(tp) - v(tn)
    let vdiff  = v(vpk) - v(vtap)
    let ready  = v(sense_ready)
    let vdd    = v(vdd)
    wrdata threshold_sweep_up.txt offset vdiff ready vdd

    alter @voffset[pwl] = [ 0 $offset_high $t_quick $fall_from $t_stop $fall_to ]
    tran $t_max $t_stop $t_quick
    let fall_offset = -1
    meas tran fall_offset find v(offset) when v(sense_ready)=$&half fall=1
    if fall_offset < 0
        echo "Error: READY does not fall between $fall_from and $fall_to V of offset"
        quit 1
    end
    set fall_near = $&fall_offset
    let offset = v(tp) - v(tn)
    let vdiff  = v(vpk) - v(vtap)
    let ready  = v(sense_ready)
    let vdd    = v(vdd)
    wrdata threshold_sweep_down.txt offset vdiff ready vdd
end
.endc

.end
