.. ----------------------------------------------------------------------------
.. failures.rst                        Design failures, causes and fixes
.. ----------------------------------------------------------------------------

rantank design failures
=======================

1 Record
--------

Each failure met while designing is kept below with its cause and fix, in the order it was met.

1.1 Detector header leaks in power-down
   With EN low at fast (ff, 1.98 V, 85 C) the bias, core, detector and comparator drew 0.94 uA, of which 0.93 uA was the off 20/0.15 pfet_01v8 header of the detector. Its leakage flowed through the followers, whose gates sit near VDD, into the hold node held at VSS by the reset. The header is now a pfet_01v8_hvt of the same size. The wake at tt is unchanged (17.6 ns, wake bench, schematic).

1.2 IREF switch leaks from the reference in power-down
   The first power-down run of the whole macro at fast gave 3.69 uA, of which 3.63 uA flowed into the IREF pin. The reference mirror pulls the opened pin up to its supply, so the lvt transmission gate of the IREF switch had the whole supply across it. Its NMOS is now a standard-threshold nfet_01v8 and its PMOS a pfet_01v8_hvt, and the figure fell to 0.060 uA (powerdown bench, fast, schematic). EN to READY at slow is 20.3 ns with the new switch (wake bench, slow, schematic).

1.3 Sequencer outputs unknown under co-simulation
   With EN low from time zero, d_cosim sets the EN input before Icarus starts its processes, so the flip-flops saw no falling edge of their asynchronous reset and held x, and gate_en came out of its bridge at half the supply. EN now reaches the flip-flops through a combinational assignment, which Icarus evaluates once at time zero after the processes have started, and synthesis turns it back into a wire.

1.4 Macro bench stopped at slow
   The macro bench at slow stopped at 320 ns with a time step too small, at a REFCLK edge during the second wake. A smaller charge tolerance (chgtol=1e-16) lets it through, and so does Gear integration, with the same figures within 0.2 ns. The sign-off configuration sets the charge tolerance for every bench, because Gear integration damps an oscillator.


1.5 No operating point for the phase noise estimate
   The first noise bench ran .noise on the whole analog part with EN high. Newton, gmin stepping and source stepping all failed, and ngspice's pseudo-transient operating point kept oscillating for more than 7 minutes without settling. The bench now settles the bias point in a 30 ns transient with 20 ohm across the tank, writes every node voltage of its last point as a nodeset, and runs .ac and .noise without the resistor. Source stepping then converges at once, with TP and TN equal to 0.1 mV, and the estimate takes about 40 s at tt (noise bench, tt, schematic).

1.6 Duty cycle with mismatch at slow
   The duty bench with ten mismatch samples gave 45.88 to 56.07 % at slow (ss, 1.62 V, -40 C), so one sample missed 55 %, while tt gave 47.95 to 52.77 % and fast 48.91 to 52.01 %. In the failing sample the loop held its replica of the output stage at 50.68 % and the averager matched the reference to 0.2 mV, so the loop itself worked. The 5.4 % between the replica and CLK built up in the clock gate's own NAND and inverters, which the loop did not see and whose devices do not match the replica's. At slow each of these stages skews the duty by 6 to 8 % on its own, so a small mismatch moves it by 1 to 2 % per stage. After the tail rose to 6.0 mA the same bench gave 46.43 to 53.93 % at slow, and after two retiming flip-flops were added to the clock gate, which changes the mismatch draws of every device after them, 43.41 to 56.12 % with a sigma of 3.6 %, so the earlier pass had been luck (duty bench, slow, ten samples, schematic). The loop's averager now takes CLK itself once the latch of the clock gate has opened, and the replica before that, through a pair of transmission gates driven from the latch output. Every stage of the output path is then inside the loop, and the duty is 50.31 to 51.31, 51.18 to 52.25 and 50.15 to 51.07 % at tt, slow and fast with a sigma near 0.33 % (`signoff sim signoff/rantank.toml duty --samples 10`, schematic).

1.7 Release window at slow
   The release bench swept gate_en over one CK period in 20 ps steps at slow and gave 45.96 % worst, with no runt, while finer runs between two steps found a window of about 0.1 ps in which the first CLK cycle was short. The bench now bisects the gate_en delay to 10 fs at the phase where the first CLK edge moves by one CK period and prints the worst first-eight-cycle duty of both bounds. On the gate with two retiming flip-flops the early bound gave a 19.8 % runt (release bench, slow, schematic). Each master latch needs nearly the whole CK-low phase to be written at slow. Near the flip the master node crosses 133 ps after gate_en, its inverter 72 ps later and the keeper node 123 ps after that, so with a clock to Q of 121 to 150 ps each stage has only 60 to 80 ps to resolve. The clock gate was then simulated alone with the CK and gate_en waveforms recorded from the bench, bisected the same way (scratch deck, slow, schematic), in six attempts. A third flip-flop shrank the phase in which the first cycle falls below 45 % from about 100 fs to 1 to 10 fs (45.39 % at the bound). Wider master keepers made it worse (42.39 %), because the keeper's pass gate fights a freshly written master. lvt master loops gave 37.03 % and an hvt keeper pull-up of 2.0 um gave 26.14 %. A standard-threshold keeper pull-up gave 45.87 % but puts VDD across a standard PMOS in power-down, and behind an hvt header the same pull-up gave 42.66 %. In the release bench a third flip-flop gave 44.78 % and a fourth 45.38 %, with the release sweep at 45.80 and 45.62 % because each flip-flop loads CK. The gate keeps four flip-flops. With the duty loop's select inverter on the latch output the bound fell to 42.13 % (release bench, slow, schematic). The latch samples gate_en at the flip whatever the stages in front of it, so more stages only narrow the phase in which it does, and the figure depends on how close the 10 fs bounds fall to the flip. A fix needs flip-flops whose masters settle in well under half a CK period at slow. The row release_window is listed as missed.

1.8 READY threshold spread and hysteresis
   The threshold bench with ten mismatch samples gives static rising thresholds of 0.603 to 0.744 V at tt, 0.495 to 0.641 V at slow and 0.676 to 0.815 V at fast, a sigma near 0.05 V against the 0.08 V at 3 sigma of the budget (threshold bench, schematic). One slow sample would raise READY below 0.5 V on a slowly growing tank, and at fast the 0.1 V between the highest threshold and the least settled amplitude (0.917 V) is met with about 1 mV to spare. A hand estimate from the kit's mismatch coefficients, not simulated, puts most of the spread in the comparator's 4/0.5 lvt input pair, the 1/0.5 sink that sets the detector's offset through XRO, and the 4/0.15 followers. The static hysteresis is 1.7 to 7.4 mV at tt and only 0.63 to 2.4 mV at fast, so the comparator's hysteresis nearly vanishes there. A first attempt with an 8/1 input pair and 2/1 sinks was reverted, because the longer sinks no longer matched the 0.5 um bias diode, carried about 16 uA instead of 10 uA and raised the threshold above 0.9 V. A second attempt should keep the sinks at the diode's length and scale the pair and followers by area alone. threshold_floor and threshold_hysteresis stay on the pending list.

1.9 No READY at the crossing of fast transistors and slow passives
   The wake bench was run outside CI (`make crossing`) at ff, 1.98 V, 85 C with the high resistor and capacitor corner, the crossing of passives against transistors. The spiral's series resistance is highest there, so the tank settles at 0.613 V, and READY never rises because the rising threshold at fast is near 0.76 V (wake bench, nominal, schematic). The same bench at ff, 1.62 V, 85 C with the low corner settles at 0.892 V and gives READY at 18.3 ns. The fix needs more tail current at hot or a threshold that follows the tank's loss, and is not made yet. The case is on the pending list as crossing_fast_rhigh.

1.10 Threshold bench read the comparator's lag as hysteresis
   The first threshold bench ramped the amplitude once at 0.83 mV/ns and took each threshold where READY crossed. Near its trip point the comparator settles in about 7 ns, so each threshold trailed the amplitude by 3 to 5 mV, and the printed hysteresis of 10 to 25 mV was mostly that lag counted twice. A row holding the hysteresis above zero could not have failed. The bench now ramps up and down twice, at 2 and 1 mV/ns, and extrapolates each threshold to a static input. The static hysteresis is 0.63 mV at fast in the worst sample, which is on the pending list (threshold bench, schematic).

1.11 Cause of the threshold's corner spread
   Static trip points and the detector's transfer were separated at six corners (slow ramp of a differential DC input for the comparator, held LO amplitudes for the detector, scratch decks outside the project). The detector's transfer itself moved by less than 0.02 V of amplitude over the corners. The spread came from the level shift. Its 10 uA sink was a 1 um finger mirrored from the 10 um bias diode, and at tt it carried 7 uA, because the narrow finger copies the wide diode poorly. At ss, -40 C the hold and replica nodes sat near 0.3 V, so the shift sink ran with 0.18 V across it and carried less again. On top of that the shift followed the res_high_po sheet resistance (325 ohm per square, 14.5 % at the low and high corners). The shift was 0.104 V at ss, 1.62 V, -40 C with the low resistor corner and 0.235 V at ff, 1.98 V, 85 C with the high corner, which put the nominal zero of the detector output at 0.39 and 0.78 V of amplitude. The comparator added a systematic offset of 35 to 53 mV, because its output stage compared one diode current against a fixed 10 uA load. The shift is now a ratio of 14 like res_high_po units between the switched supply and the replica output (vref = vrep + (vdd - vrep) / 7), the sinks are four fingers each and sized for the weak corner, and the comparator's output stage copies both diodes. The nominal rising threshold then spans 0.618 to 0.673 V over the three corners and the three crossings, with the comparator of section 1.12 (threshold bench, nominal run at each corner, schematic).

1.12 Comparator without hysteresis
   The comparator's cross-coupled load (1/0.5) was half its diode load (2/0.5), so the latch never closed and the rising and falling trip points coincided (finding 22). The load is now four 1 um fingers for each diode and six for each cross device, all at L = 1, so the latch trips at a current ratio of 1.5, which gives about +/- 14 mV at the comparator input and 53 to 99 mV of amplitude over the corners and samples (threshold bench, schematic). Unit fingers keep the ratio to the finger count. A first choice of five fingers gave only +/- 4.2 mV and 24 mV of amplitude, less than the 28 mV peak-to-peak ripple of the hold node at a settled amplitude (threshold and wake benches, tt and fast, schematic). A DC sweep in ngspice did not follow the latch's two branches reliably (at tt it gave the rising trip below the falling one), so the trip points are taken from slow transient ramps.

1.13 Larger replica followers delayed READY
   The followers and replica followers were enlarged from 4/0.15 to 16/0.6 for matching. When bias-good turned the detector's header on, the replica's gate capacitance pulled the common-mode sense node (20 kohm sense resistors) from 1.32 to 2.13 V at tt, the replica's hold node charged to 1.43 V and bled down at 0.1 V/ns, and READY came 12 ns after bias-good instead of 6 ns (wake bench, tt, schematic). The sense resistors are now 5 kohm with a 10 x 10 um MIM, which holds the kick to 0.28 V, and READY comes 7.4 ns after bias-good with the 6.0 mA tail of section 1.14 (22.3 ns after EN, wake bench, tt, schematic). The lower resistors take 0.7 % off the settled amplitude.

1.14 Lowest amplitude at the fast, hot, high-resistor crossing
   With the threshold fixed, the settled amplitude at ff, 1.98 V, 85 C with the high resistor and capacitor corner (0.613 V at 4.6 mA, code 8) still had to clear the highest threshold there by 0.1 V. The tail was raised to 60 fingers of the bias diode (6.0 mA nominal), which gives 0.80 V there, and the fixed MIM was cut from 19.6 to 18.4 um so that code 7 stays nearest the band centre (2.449 GHz at tt, tune bench). The active current at tt rose from 6.35 to 7.64 mA, within the 8 mA limit but above the 6.8 mA budget of the plan (power bench, tt, schematic).

1.15 READY pulse after a short sleep
   A review of the changed detector and comparator woke the analog part twice with a sleep of 3 ns between, at ff, 1.98 V, 85 C with the high resistor and capacitor corner and ten mismatch samples. Two samples raised READY 3.1 and 3.6 ns after bias-good for 1.3 to 1.4 ns, while the hold node was still 56 to 82 mV below vref. The clamp acted on the comparator's output node only, so the latch kept its READY state through the sleep, and vref, with about 16 kohm behind it and the comparator's input on it, lagged the hold node by about 2 ns at every release. The latch is now cleared to the not-ready state by an NMOS on db while bias-good is low, and the divider is compensated by a 7 x 7 um MIM from dsup to vref and a 15 x 15 um MIM from vref to vrep, which keeps the ratio of the resistors. The same two-wake deck with ten samples then gives one READY rise for each wake and no pulse (scratch deck, fast_rhigh crossing, schematic).

1.16 Conditional blocks in a deck with the kit's models
   The first attempt at the slow-growth wake placed its clamp inside an ngspice .if block, so that the free wake would not see it. With the kit's model files included, the .if broke the parameter evaluation of the models (undefined rrdl, cp1f and others). The clamp now hangs on 1e15 ohm links during the free wake, and its ramp starts after that run ends. The free wake's figures agree with the runs before the change to every printed digit at tt, fast and slow_rlow (wake bench, schematic).

1.17 Phase noise estimate from a transient operating point
   After the detector and comparator changed, the noise bench printed -128.95 dBc/Hz at tt with a net tank conductance of +5.8 mS, which an oscillating core cannot have. The deck's own op converged, but the operating points that .ac and .noise compute for themselves failed gmin and source stepping, and ngspice fell back to a transient operating point without a word in the figures. The bench now fails when the log shows that fallback or when the tail node of its operating point is more than 50 mV from the damped transient's, with tests of both. A 1 Tohm shunt from every node to ground (rshunt) lets every operating point converge, and the estimate is -120.82 dBc/Hz with -20.6 mS (noise bench, tt, schematic).

1.18 Crossing configuration that judged the wrong rows and skipped the nominal run
   The first `make crossing` ran each crossing with --corner, which puts every row at that corner in place of its own. At ff, 1.98 V, 85 C with the high resistor corner it therefore judged the 0.916 V row meant for the low supply crossing, missed it with 0.788 V, and stopped before the third crossing. The target now runs bench/crossing.toml once without --corner, and the third crossing has rows of its own there. The same run showed that a row with samples runs only the mismatch samples, so the slow-growth wake, which runs in the nominal run, was judged by no crossing row. Each crossing configuration now has rows without samples on the amplitude at READY and the rising threshold, which run the nominal case (make crossing and signoff/crossing.toml, schematic).

1.19 Off bank bits above the supply
   An off bit's inner nodes were held at VDD by long PMOS and followed the tank through their MIM. With the 6.0 mA tail the wake bench, now printing their peak at code 8, gave 2.415 V at fast, 0.435 V above the supply, where the PMOS's drain junction clamps the node on every cycle (wake bench, fast, schematic). The PMOS now ties each inner node to its own tank node, so an off bit sits at the tank's DC level and its MIM holds no DC voltage. The peak is 1.755, 1.575 and 1.948 V at tt, slow and fast, each below its supply, and 1.588, 1.850 and 1.642 V at the three crossings (wake bench, nominal, schematic). At ss, 1.62 V, -40 C with the low resistor corner the inner node follows the tank node 22 mV above the supply, which the row on the junction allows up to 0.1 V. The settled frequency at code 8 fell by 4 MHz at fast (2.4123 to 2.4083 GHz), because the off switches now see less reverse bias.

1.20 Averager switches near half the supply
   The first select of the duty loop placed its transmission gates between the averaging resistors and the averaging node, which sits near half the supply. At ss, -40 C neither device of a gate conducts well there, CLK's average read about 0.12 V above the averaging node, and the duty went to 56.34 to 56.79 % (duty bench, slow, ten samples, schematic). The gates now sit between CLK or the replica and their resistors, where they pass the rails, and the nominal duty is 51.75 % at slow. A PMOS twice as wide moved it only to 51.60 %, so the remaining offset is not the gates' resistance.

1.21 Bisection lost its final delay
   The first run of the release bench's bisection printed window_delay_ps empty although the bisection finished. A vector first assigned after a transient belongs to that run's plot and is gone in the next one (release bench, slow, schematic). Every vector kept across runs is now created before the first transient.

1.22 Second transient with the co-simulated sequencer
   A second tran in one ngspice session, with or without reset, leaves d_cosim with no ports ("mismatched XSPICE/co-simulator input counts: 7/0") and gate_en never rises, because Icarus is started once per session (scratch deck of the sequencer, tt). The macro bench therefore places its third wake in the same transient. It halts with stop during the sleep, moves REFCLK with alter and continues with resume.

1.23 Vector elements in alter
   A control line does not substitute $&p[2] ("no such variable"), and alter then leaves the source unchanged without stopping the run. Each value is now copied into a scalar vector first, and the post script's placement check fails on a REFCLK that was not moved (macro bench, tt, schematic).

1.24 Frequency at READY at fast
   The stretch row freq_at_ready reads 0.225 % at fast against 0.2 % (wake bench, fast, schematic). A copy of the wake deck that measured the frequency over ten periods every few ns showed 2.4152 GHz over the ten periods from just before READY, 2.4105 GHz 4 ns later and 2.4083 GHz 24 ns later. Over the same time the amplitude rose from 1.124 to 1.141 V and the tank's common mode fell from 1.459 to about 1.455 V (scratch deck, fast, schematic). READY rises while the amplitude is at 98.5 % of its settled value, and the frequency follows the amplitude and the common mode with a time constant near 5 ns. No fix has been tried, and the row stays listed.


1.25 Duty loop limit cycle at 0.25 V per side
   The release bench, which drives the buffer with 0.25 V on each tank node, gave no figure at ss, -40 C, 1.62 V with the low resistor and capacitor corner. The first CLK edge came at 66.51 ns at every gate_en step (`signoff sim bench/crossing.toml release --samples 0`). A scratch copy of the deck showed the duty loop in a limit cycle of about 7 ns. The averaging node swung from 0 to 1.5 V, CK fell to runts for about 1 ns in every cycle, and the gate's flip-flops missed their edges. The same copy was stable with 0.30 V on each node and at the slow corner. The duty's slope against the input bias grows as the swing falls, so the loop's crossover was highest at the least swing. In the same copy, twice the integrator's capacitance and twice its tail resistors each made the loop stable, and an averager twice as fast made it worse. The tail resistors XRTA and XRTB went from 36 to 72 kohm. The release bench then gave 45.95 % at the bisected phase and 46.06 % over the sweep at that crossing, and buffer start-up at tt went from 37.3 to 64.1 ns (bufstart bench, tt, schematic). The bufloop bench found no crossover between 8 and 55 MHz after the change, so it now starts at 3 MHz and waits 95 ns before the injection. In the CI run after the change the gain at 13 MHz was 0.55 to 0.74 over the corners, and at 21 to 55 MHz below 0.45 (bufloop, schematic).

1.26 Noise bench without an operating point
   The noise bench gave no phase-noise figure in the CI run after the duty loop's OTA tails were doubled. Its .noise run found no operating point from the nodesets of the damped transient, through gmin and source stepping, and fell back to a transient operating point, which the bench refuses. The same bench with the tails back at 36 kohm failed the same way (`signoff sim signoff/rantank.toml noise --corner tt`, scratch copy of the schematic), and a bias transient of 150 ns in place of 30 ns did not help. In the damped transient the buffer has no LO, its averaging node sits at 1.78 V and the integrator output at 0.84 V, so the loop is railed there. The failure therefore came with the loop's select or the clock gate's four flip-flops. No fix has been tried, and the case is listed.

1.27 Unit-capacitor bank against the crossing's threshold margin
   The drawn core needs the bank as 7.6 um unit MIMs with m = 1, 2, 4 and 8 and the fixed capacitor as two crossed 13.0 um halves. With that schematic the CI run failed at ff, 1.98 V, 85 C with the high resistor and capacitor corner, where one sample's rising threshold read 0.66025 V against the row's 0.66 V (signoff/crossing.toml, threshold, sample 5, schematic). The change was taken back, so the drawn core is not in the project yet. The cause has not been analysed.

1.28 Duty loop without an LO in the noise bench's settling transient
   Section 1.26 put the noise bench's missing operating point down to the loop's select or the clock gate's four flip-flops. Each commit was then run on its own with its own noise bench at tt: the bench gave -120.82 dBc/Hz at the commit before the off bank bits were tied to their tank nodes and fell back to a transient operating point from that commit on, and even there Newton and gmin stepping had failed from the nodesets and only source stepping had converged. The cause is the buffer's duty loop. Without an LO its eight inverters and the integrator form a bang-bang loop, which swings CK from rail to rail about every 130 ns in the damped transient, while the loop's only DC solution has every stage at its trip point (CK at 0.80 V). Holding every clock-gate node at its settled level did not help, and holding any one node of the loop let Newton converge. The settling transient now also has 1 kohm across each of the eight stages, so the loop settles near its trip points. The deck that runs op, .ac and .noise has none of these resistors, and its operating points converge by Newton alone. The estimate is -120.81, -123.03 and -119.82 dBc/Hz at tt, slow and fast, about 50 s a run (noise bench, schematic, `signoff sim signoff/rantank.toml noise --corner tt`). With the stage resistors at 1e15 ohm the bench still refuses the transient operating point it then gets.

1.29 Buffer loop bench over the run-time limit
   The bufloop bench ran one transient for each injection frequency, each with its own 95 ns wait, from 55 MHz down to the first gain above one. It took 731, 493 and 520 s at tt, slow and fast, 28.9 CPU-minutes for three runs, against 6 minutes a run. It now injects four tones of 10 mV at once (6.67, 13.33, 30 and 66.67 MHz), each on a whole number of periods of one 300 ns window, with the same Hann-windowed components and a 10 ps step, and adds a second run at 4.44, 8.89 and 20 MHz only when every gain is below one. The margin moved from 87.60 to 87.38 deg at tt, from 84.80 to 85.03 deg at slow and from 88.13 to 87.74 deg at fast, and the three runs take 7.9 CPU-minutes (bufloop, schematic). A scratch copy of the buffer with the averager capacitor 100 times larger read 25.41 deg at tt and 1.90 deg at slow, so the bench fails on a loop without margin. A copy with the integrator capacitor at a sixteenth still read 82.01 deg at 27.5 MHz, because the averager's pole lies far above that crossover.

1.30 Threshold bench cost
   The threshold bench took 44 to 62 s a run, most of it in the 70 ns wake that gives the tank's common mode. A DC sweep of the offset from 0.40 to 0.60 V in 0.25 mV steps and back showed no hysteresis (READY rose at 0.5151 V going up and fell between 0.525 and 0.500 V coming down, where the ramps put the falling trip at 0.4494 V; scratch copy of the deck, tt, schematic), which confirms section 1.12, so the ramps stay. An operating point with EN high, to skip the bias settling, failed gmin and source stepping and its transient operating point ran for more than 15 minutes before it was stopped. After the amplitude settles the common mode still settles with a time constant near 4 ns, so the wake cannot be much shorter. EN now rises at 1 ns with a 20 uA kick and the common mode is taken from 32 to 42 ns, 0.5 mV above the old figure at tt and 0.1 mV at slow, and v_rise_v moves by 0.335 mV per mV of common mode. The ladder stops at 0.85 V, above the 0.816 V row, and the ramps are moved by alter with one reset a run. A ladder in 0.1 V steps left the detector output 0.46 mV short of its settled value and one starting at 0.45 V read it 0.2 mV high, so neither was taken. A run takes about 27 s, and no figure of the nominal runs at tt and slow, the ten samples at tt or the two crossings moved by more than 0.12 mV on the rising threshold or 0.33 mV on the hysteresis (threshold bench, schematic).

1.31 Short sleep without the duty loop's precharge
   The buffer's precharge timer node ed charged from EN through 200 kohm and fell back through the same resistor, so it took about 60 ns to fall, while the integrator was cleared within a few ns. After an 8 ns sleep the precharge never ran and the integrator started from 0 V (finding 39). The timer is now cleared by a 0.42 um NMOS on enb, as the integrator is. The macro bench sleeps 8 ns between its wakes. On a scratch copy of the slow run without the new NMOS the wake after the short sleep released CLK at 11.8, 16.6, 19.5 and 21.6 % and release_duty read 11.82 %, against 46.75 % with it (macro bench, slow, schematic).

1.32 Macro bench time with the co-simulated sequencer
   The macro bench took 413 to 566 s a run after its sleeps were shortened, over 6 minutes. The analog part alone steps about every 10 ps, but with the sequencer's bridges and d_cosim in the circuit ngspice took 8519 points in the first 40 ns against 4047 without them, and each point cost more. The step count did not change with a maximum step of 10 or 40 ps, with trtol at 20, with the bridges' thresholds apart, with longer bridge and d_cosim delays, with REFCLK held still, with the Verilog timescale in ns, or with d_cosim replaced by a plain digital buffer, so the bridges' event handling sets it (scratch decks of the first 40 ns of the macro bench, tt, schematic). The bench is now two. The macro bench wakes from power-down for 106 ns, sleeps 8 ns and wakes again for 117 ns, and takes 227 to 314 s a run at tt, slow and fast. The placed bench wakes twice for 40 ns, each followed by an 8 ns sleep, and then places a 128 ns wake on the REFCLK phase, in 194 to 281 s. Both solve with KLU, which took 249 s against 291 s for the macro bench at tt, with release_duty 51.217 against 51.214 % and every other figure equal. The locked figures moved by 0.003 at most, and the placed figures by 0.01 ns, so a 40 ns wake before the 8 ns sleep leaves the same READY as the 135 ns one before it (macro and placed benches, tt and slow, schematic).

   In the first split, with two wakes of 124 ns, the second wake's READY came 1.3 ns before a REFCLK rise at slow, and a READY just after that rise would have left fewer than eight CLK cycles in the wake, which the post script fails. With the wakes at 106 and 117 ns and REFCLK starting at 7 ns, READY comes 7 to 12 ns before a rise in the first wake and 19 to 23 ns before one in the second at tt, slow and fast, with 3.5 ns to spare in each. A change that moves READY by more than a few ns will fail the macro bench's post script before it can hide a missed row.

1.33 Retiming at slow with CK's duty off its nominal
   The release bench was run at slow outside CI on scratch copies of its deck in which a fixed source set the buffer's input bias in place of the duty loop's integrator (finding 41). With CK at 45.06 % the gate opened at every one of the 21 steps of the sweep and at the bisected phase, with no runt (first CLK edge 2.54 to 2.90 ns after the gate_en edge; CLK itself ran at 39.6 %, since the loop was open). With CK at 55.16 % the first retiming flip-flop never took gate_en: its master node rose to 0.89 to 0.94 V in each CK-low phase of 184 ps and fell back, and no CLK edge came in the 9 ns after gate_en at the first step. The first flip-flop took gate_en with CK near 53.3 % one cycle late, and near 51.6 % on time (input bias 0.780 to 0.795 V, CK duty from short runs of the same copy, slow, schematic). The loop holds CK near 49.6 % at slow (release bench, nominal) and 51.2 to 51.4 % in the samples that were looked at, so the masters have 2 to 4 % of CK duty in hand there. The same runs were repeated on the design of section 1.34, with the input bias fixed at 0.7665 and 0.7925 V. With CK at 45.21 % the gate opened at every step of the sweep and at the bisected phase, with no runt and the first CLK edge 2.51 to 2.87 ns after gate_en. With CK at 54.79 % the first flip-flop took gate_en only after about seven CK cycles, and the first CLK edge came 5.7 ns after gate_en at every step, with whole pulses (release bench scratch copies, slow, schematic). The loop holds CK near 49 % at slow on that design (48.92 %, release bench, nominal). The case is listed as release_ck_duty_high, because faster masters or retiming on a divided clock (finding 38) are needed to mend it.

1.34 Released clock from a replica outside the loop
   The duty bench now holds the gate closed, opens it 85 ns after EN and judges every CLK cycle from the first. On the clock gate with a NAND and three inverters it gave 41.26 to 55.91 % at slow with ten samples, while tt and fast stayed within the row (duty bench, slow, schematic, finding 40). Two causes added up. The first cycle was about 4.5 % shorter than the second in every sample, because each stage's first rising edge started from a settled rail (CLKN was coupled up to 1.77 V by the CK edge) while in the periodic state at slow the nodes never settle within a half period. Before the release the loop held a four-stage replica of the gate's NAND and inverters at half the supply, and each of those inverters, with hvt PMOS of little overdrive at ss, 1.62 V, -40 C, skews the duty by about 10 % on its own, so their delay mismatch against the gate's own stages reached CLK (in one sample the replica ran at 52.2 % and CLK's first cycles at 55.9 %). Four attempts were made on scratch copies of the slow nominal run before the design changed:

   - A stronger latch output (XMLGP 4.5 to 9 um, XMLND and XMLNC 1.5 to 3 um) moved the gate's crossing by 7 ps and left the first cycle at 46.7 %.
   - Gating moved into the last stage, with the replica removed and the loop averaging CK before the release, and then with a replica of that last stage on CK, both put the duty loop into a limit cycle of 5 to 7 ns before the gate opened, with CK runts that the retiming flip-flops never passed.
   - Standard-threshold PMOS in the NAND and second inverter of both paths gave the same limit cycle.

   The limit cycles came with CK's duty pushed far from 50 % by the stages after it, which is where the loop's gain is highest (section 1.25). CK now feeds three inverters that run whenever EN is high, and CLK is driven by a last stage whose 60 um hvt header is opened by the latch output through one inverter while that stage's input is high, so the first pulse comes from stages in their periodic state. Before the release the loop averages a copy of that last stage on the same input into 60 fF (the 50 fF load and the 10 fF wire), and the copy's own header turns off once CLK runs. Only one stage is outside the loop before the release. On the way, a 28 um header with a 14 um PMOS left the copy swinging only to 1.50 V, so its average no longer told its crossing duty (54.2 % with the average at half the supply), and a 0.8 um NMOS in the second inverter put CK near 36 %, where the loop fell into the limit cycle again with 0.25 V on each tank node and the release bench gave no figure; 1.2 um put CK at 59 %, where the retiming flip-flops never passed gate_en. With a 2.0 um NMOS CK runs near 49 % and the loop is stable at 0.25 V per side. The duty is 50.90 to 53.59 % at slow, 50.68 to 53.11 % at tt and 51.46 to 53.24 % at fast with ten samples, the active current fell from 7.86 to 7.35 mA because the four-stage replica is gone, and the release window, bisected at slow, gives 51.91 % with the latch ahead of a gated last stage (duty, power and release benches, schematic).

1.35 CI over its CPU budget after the clock path changed
   `/usr/bin/time -v bash .ci/run` on clean clones cost 128.5 CPU-minutes without the placed bench and 175.7 with it, against 120 for the schematic benches, and the release run at slow took 345 s on a quiet machine (`signoff sim signoff/rantank.toml release --corner slow --samples 0`), near the 6 minutes a run may take. Each bench was then timed on one core with the other cores partly loaded, on copies of its run folder, against its own figures:

   - The slow-growth wake runs to 682 ns, while READY rises near 319 ns and nothing after it is measured. It now stops once READY is past 1.2 V. Every figure of the nominal run at tt was the same to the last digit, and the run took 106 s against 215 s (wake bench, tt, schematic). The settled amplitude after the clamp's release, which no row read, is no longer printed.
   - The mismatch runs of the wake bench feed only the amplitude and bank-node rows, so their free wake ends at 60 ns instead of 80 ns, with each window taken back from the end. Over the nominal runs at tt, slow, fast and both CI crossings the settled amplitude over 55 to 60 ns lay 0.1 to 1.1 mV above that over 75 to 80 ns, and the bank nodes' peak 1.2 to 3.1 mV above. With ten samples the least settled amplitude moved from 1.15438 to 1.15447 V at tt and from 1.23705 to 1.23829 V at slow, the highest bank-node peak from 1.7561 to 1.7582 V and from 1.5761 to 1.5772 V, and a run took 21 s against 27 s (wake bench, ten samples, schematic).
   - KLU took 17 % less time on the threshold bench, 12 % on power, 21 % on powerdown and 11 % on release, with figures within 13 uV, 0.00004 mA, 0.000003 uA and the same digits. On duty it took 6 % longer, on wake 2 % and on tune 4 % less, so those keep the default solver (tt, release at slow, schematic).
   - The configuration's charge tolerance of 1e-16 C was set when the macro bench stopped at slow with too small a time step. ngspice's default of 1e-14 C let a bench step farther wherever a node holds little charge. With KLU the macro and placed benches now run through at tt, slow and fast with it in half the time, with t_ready_ns within 0.002 ns, release_duty_pct within 0.01 % and ready_after_refclk_ps within 0.5 ps. It also took 25 % less time on tune (f_best_ghz 1.3 MHz lower), 21 % on bufloop (margin 0.6 deg higher), two thirds on power (0.0003 mA), 46 % on powerdown (0.3 nA higher at fast) and 20 % on release and window (duty 0.07 and 0.01 % lower), so those decks set it back. It is not taken in four benches. In the wake bench it moved f_error_at_ready_pct from 0.135 to 0.120 % at tt, which would decide the stretch row rather than measure it. In the bufstart bench the tt run's bias drifted by 1.01 mV over its last 20 ns and the post script refused it. The threshold bench gained no time with KLU in place. In the duty bench the worst sample at slow read 53.447 % with it, 53.578 % with 1e-16 C and 53.551 % with 1e-16 C and reltol at 1e-4, so the default tolerance was 0.10 % low, toward passing, against 0.03 % high (duty bench, slow, sample 5, schematic).
   - The release bench swept 21 steps and then bisected from the step of the flip, 32 transients in one run. The sweep stays in the release deck, and the bisection is a window deck of its own, which brackets the flip between a delay of 0 and one CK period and bisects to 10 fs in 18 transients. Both include one circuit file. At slow the sweep took 188 s and the bisection 161 s, with duty_worst_pct 51.806 % and window_duty_pct 51.866 % (release and window benches, slow, schematic).

1.36 Room at the high-resistor crossing for the unit-capacitor bank
   Section 1.27 left the cause of the 23 mV move open. The unit-capacitor bank (7.6 um units with m = 1, 2, 4 and 8, the fixed capacitor as two 13.0 um halves with their plates crossed) was put back into the core on the present schematic, and the threshold bench was run at ff, 1.98 V, 85 C with the high resistor and capacitor corner with ten samples, before and after (`signoff sim signoff/crossing.toml threshold --corner fast_rhigh --samples 10`, schematic). The nominal rising threshold moved from 0.62166 to 0.62132 V, the tank's common mode from 1.4668 to 1.4680 V and the settled amplitude of the threshold bench's wake from 0.8025 to 0.7930 V, because the units' edges add capacitance and the frequency fell by 0.2 %. In each sample the wake's amplitude moved by the same 9 to 10 mV, so the core's own mismatch draws were the same, but the comparator's rising trip point moved from sample to sample by up to 12 mV (sample 9: 22.87 mV before, 10.63 mV after; sample 5: 21.32 and 11.41 mV), and the rising threshold with it, at about 2.7 mV of amplitude per mV of trip point. The mismatch run draws device by device in netlist order, so the added capacitor instance gave the detector and the comparator, which come after the core, other draws. The highest of the ten samples therefore moved from 0.6407 to 0.6336 V on this schematic, where the earlier one moved from 0.637 to 0.660 V; the 23 mV were a different draw of the comparator's offset, and the room that a draw of ten takes from the nominal threshold at that crossing is about 20 to 40 mV.

   The room is now made by the divider: vref = vrep + (vdd - vrep) / 8 with two units under the tap and fourteen above, where it was 2 under twelve, the hold-side copy of the divider gained the same two units so that both followers carry the same current, and the divider's compensation capacitor went from 7 to 6.5 um so that its ratio still matches. With the unit-capacitor bank and the new divider, the highest rising threshold over ten samples is 0.5808 V at the high-resistor crossing, 79 mV under the row's 0.66 V, and the lowest at the low-supply crossing is 0.5319 V against the 0.5 V floor (`signoff sim signoff/crossing.toml threshold wake`, schematic). The nominal threshold at both hot crossings fell by 53 mV, to 0.5647 and 0.5689 V, so the threshold hardly follows the supply there; what is left between the two rows is the comparator's offset over the samples, 3 to 18 mV of trip point. The frequency at READY now differs from its settled value by 0.224 % at fast, against 0.202 %, because READY rises earlier in the growth (stretch row freq_at_ready, listed).

1.37 First drawing of the core
   The first runs of layout/rantank_core.tcl failed LVS and DRC for these reasons, each mended in the script. The finger pitch of the kit's MOS generator was taken as L + 0.33 um, while it is the larger of L + 0.29 and 0.48 um, so the drops onto the drains shorted TP, TN and VDD. A metal2 pad drawn with a negative offset came out 0.1 um thin and left every body tie open. An mcon painted after its metal1 grew its local interconnect to the metal1's size and broke the li spacing, so metal1 now goes first. The bank's rows went from 13.1 to 14 um apart, and the kick capacitor's top-plate drop moved out, for the 1.34 um that a MIM needs to unrelated metal3 (capm.11). Once an edit broke the script, Magic still exited 0 and the earlier GDS stayed in place, so make did not see it; the Makefile now deletes the GDS before Magic runs and checks that a new one was written.

1.38 Band at fast on the extracted core, and the frequency at READY's instant
   The tune bench at fast (ff, 1.98 V, 85 C) on a copy of signoff/rantank.toml with the core's layout key reads 2.389 GHz at code 0, the bank's highest frequency, and no code in band (`signoff sim`, tune, fast, extracted). The band was centred on the schematic's estimated wire loads, and the drawn wiring adds 474 fF to each tank node. Not fixed: the fixed capacitor must shrink first (drawn_core). A copy of the wake deck that also measures the period in which READY rises reads 0.29 % at tt and 0.42 % at fast against the settled frequency, where the row's ten periods after READY read 0.122 and 0.224 % (`signoff sim`, wake, tt and fast, --samples 0, schematic). No fix has been tried (freq_at_ready_fast). The README called freq_in_band met and did not say how freq_at_ready is taken, nor IREF's current; it now does.
