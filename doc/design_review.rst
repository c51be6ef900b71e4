.. ----------------------------------------------------------------------------
.. design_review.rst                      Findings of the plan's reviews
.. ----------------------------------------------------------------------------

rantank design review
=====================

1 Findings
----------

The plan was read against the specification by reviewers with no part in it, in three rounds, the first four blocks were read again as netlists after they had been simulated, and the whole macro on the schematic was read and rerun in a fourth round. The change of the READY threshold that answers findings 22 to 25 was read by one more reviewer before it was taken (findings 31 to 34), and the landed threshold and output path, with the cost of CI, were read and rerun in a fifth round (findings 35 to 42). Each finding below was checked and the plan was changed. The table gives the failing case in short, its severity, the fix, the test or run that covers it and its result so far. A result names the bench, corner and view of the run. "Not run" means that the test does not exist yet, and the finding is then listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 20 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - 1
     - Band centred too high, only code 15 in band at tt and none at fast
     - high
     - Band near code 8 at tt, 60 fF LSB, fixed MIM sized from the pair's capacitance
     - tune bench, chosen code per corner
     - code 7 nearest the band centre at every corner, 2.442, 2.443 and 2.439 GHz at tt, slow and fast, largest step 39.0 MHz at slow, with the fixed MIM at 18.4 x 18.4 um after the tail rose to 6.0 mA (tune, schematic)
   * - 2
     - Complementary stack leaves 0.1 V for the tail at ss, 1.62 V, -40 C
     - high
     - lvt pair in moderate inversion, standard-threshold tail
     - wake bench printing the tail VDS at slow
     - tail VDS 0.32 V at slow and 0.22 V at the low resistor crossing with the 6.0 mA tail, wake met at every corner (wake, schematic)
   * - 3
     - Detector reference falls with the common mode at wake, READY with no amplitude
     - high
     - Replica copy of the detector on the common-mode sense, reset and clamp released by bias-good
     - ready_amplitude on the first READY rise at every corner
     - 1.077 V worst at fast over the mismatch run, met, and 0.649 V least in the slow-growth wake (wake, schematic)
   * - 4
     - Uncorrected stages skew the duty by 4 to 10 % at slow
     - high
     - Duty loop around the whole output path with a replica of the output stage
     - duty bench with mismatch, buffer_stability, release_duty
     - duty 48.69 to 51.73, 46.43 to 53.93 and 49.39 to 51.22 % at tt, slow and fast over ten samples, met; loop phase margin at least 82.9 degrees (duty and bufloop, schematic)
   * - 5
     - Asynchronous gate enable cuts the first CLK pulse
     - high
     - Two CK-domain flip-flops retime gate_en
     - release bench, gate_en swept over one CK period at slow
     - 45.96 % worst over the 21 steps, no runt (release, slow, schematic); finer runs outside the bench found a 0.1 ps window with a first cycle down to 38.6 %, pending as release_window
   * - 6
     - REFCLK clocks the sequencer's flip-flops in power-down, about 8 uA
     - high
     - REFCLK gated by EN in one kit and2
     - powerdown bench with REFCLK running
     - sequencer and and2 draw 6.5 nA with REFCLK running (powerdown, fast, schematic)
   * - 7
     - IREF held low sinks a running reference
     - medium
     - Series switch opens the IREF path in power-down
     - powerdown bench with IREF from a transistor mirror
     - IREF pin 1.0 nA (powerdown, fast, schematic)
   * - 8
     - Kick and imbalance decay before the core has gain
     - medium
     - Kick fired by bias-good
     - wake bench printing the tank voltage at bias-good
     - with the 6.0 mA tail the 50 uV imbalance has grown to 146, 3 and 211 mV at tt, slow and fast when bias-good rises, so the kick no longer sets the start at tt and fast; READY at 23.0, 26.4 and 21.7 ns (wake, schematic)
   * - 9
     - Threshold window closes at 85 C
     - high
     - Tail near 4.6 mA, threshold near 0.6 V, mismatch at every corner
     - ready_amplitude_mismatch at every corner, threshold bench with mismatch
     - tail 6.0 mA; static rising threshold 0.664 V at most at fast against a least settled amplitude of 1.122 V over ten samples (threshold and wake, fast, schematic)
   * - 10
     - TIMEOUT from the reset release misses a READY that meets 120 ns
     - medium
     - Replaced by finding 12
     - see finding 12
     - see finding 12
   * - 11
     - Clock gate keeps its enable through power-down, CLK leaves before READY on the next wake
     - high
     - Retiming flip-flops and latch cleared while EN is low
     - macro bench, two wakes, release_order the worse of the two
     - both wakes of the macro bench release after READY, 71.7 ns least lag at slow (schematic)
   * - 12
     - The and2 adds a partial REFCLK edge at EN and flags a READY that meets TCOUNT
     - high
     - TIMEOUT decided at the (TCOUNT + 4)th gated edge
     - sequencer bench with the and2, EN swept over a REFCLK period
     - 32 EN phases with READY at TCOUNT periods and with no READY, 0 failures (seq, RTL in Icarus)
   * - 13
     - Threshold with offset can exceed a settled amplitude that passes
     - high
     - Highest rising threshold 0.1 V below the least settled amplitude, wake time with mismatch
     - threshold bench with mismatch; wake_time_mismatch, settled_over_threshold, threshold_margin, threshold_floor
     - margin split at 0.866 V and met at every corner with at least 0.15 V to spare, threshold_floor met with 0.608 V least (threshold and wake, schematic); see findings 22 to 25
   * - 14
     - Detector header leaks 0.93 uA in power-down at fast
     - high
     - Header made hvt, and the IREF switch made standard and hvt after the first power-down run
     - powerdown bench at fast
     - detector 0.15 nA in power-down (powerdown, fast, schematic)
   * - 15
     - Kit flip-flops too slow to retime at the LO rate
     - high
     - Own flip-flops sized at slow
     - release bench at slow
     - release_sweep met, 45.96 % (release, slow, schematic); the masters need nearly the whole CK-low phase at slow, which opens the window of finding 5's result
   * - 16
     - Bench reference counted as macro current
     - medium
     - Reference on its own supply
     - power and powerdown benches
     - power and powerdown take the reference from a supply of its own, 7.74 mA at tt with the IREF pin counted
   * - 17
     - Standard PMOS with VDD across them leak past the budget
     - high
     - hvt for every such PMOS, or an hvt header
     - powerdown bench with the split per block
     - 70.9 nA in all, split by block (powerdown, fast, schematic)
   * - 18
     - Power-down bench cannot see an IREF switch left closed
     - high
     - Power-down figure is the VDD pin plus the IREF pin
     - powerdown bench
     - VDD pin plus IREF pin, 70.9 nA (powerdown, fast, schematic)
   * - 19
     - CLK leaves 109 to 157 ns after EN
     - high
     - Synchroniser and gate flip-flop reset by EN alone
     - macro bench printing EN to the first CLK edge
     - EN to the first CLK edge 111.8 ns worst, READY to CLK 71.7 to 76.2 ns (macro, schematic); gate within three periods in the seq bench
   * - 20
     - A late-READY test contradicts finding 12
     - medium
     - The undecided window is written into the plan
     - sequencer bench without the late case
     - the seq bench has no case between the two instants, 0 failures
   * - 21
     - Amplitude worst case at ff, 85 C, high resistor corner is not a corner
     - high
     - Crossing run of wake and threshold there
     - crossing run
     - first run: settled 0.613 V and no READY at ff, 1.98 V, 85 C, high resistor and capacitor corner; after the changes of findings 23 and 24 the settled amplitude there is 0.788 V least and the rising threshold 0.642 V highest over ten samples, and READY rises at 28.6 ns (signoff/crossing.toml, fast_rhigh, schematic)
   * - 22
     - The comparator has no static hysteresis, and the old threshold bench read the detector's lag as 1.7 to 7.4 mV of hysteresis
     - high
     - Cross-coupled load of six 1 um fingers against diodes of four, output stage copying both diodes; thresholds taken statically from slow offset ramps and a ladder of held amplitudes
     - threshold bench, static method; threshold_hysteresis raised from 1 mV to 20 mV
     - the static method gives 0.027, 0.21 and 0.015 mV on the old comparator at tt, slow and fast and 75 mV with a 4/0.5 cross pair; the new comparator gives 67 to 87, 53 to 73 and 79 to 99 mV at tt, slow and fast over ten samples, and at least 53 mV at the three crossings (threshold, ten samples, schematic)
   * - 23
     - READY never rises at ff, 1.98 V, 85 C with the high resistor and capacitor corner
     - high
     - Threshold by a ratio of like resistors (finding 24), tail raised from 4.6 to 6.0 mA, crossing rows in CI
     - signoff/crossing.toml at fast_rhigh, split at 0.71 V
     - rising threshold 0.587 to 0.642 V, settled 0.788 to 0.811 V over ten samples, both rows met (crossing, fast_rhigh, schematic)
   * - 24
     - The threshold's level shift follows the sheet resistance, 0.488 V nominal at ss, 1.62 V, -40 C, low resistor corner
     - high
     - Level shift replaced by a divider of like res_high_po units from the switched supply to the replica output (14 units with the tap at 2/14, then 16 at 2/16 for finding 37); sinks sized for the weak corner; followers 16/0.6 and comparator input pair 32/0.5 for matching
     - threshold bench with ten samples at every corner and at the three crossings
     - with the divider at 2/16, rising threshold 0.576 to 0.623 V at the low resistor crossing and lowest of all runs 0.532 V at ff, 1.62 V, 85 C (`signoff sim bench/crossing.toml wake threshold --samples 10`, schematic); 0.561 to 0.605, 0.561 to 0.606 and 0.555 to 0.600 V at tt, slow and fast over ten samples (`signoff run signoff/rantank.toml`, schematic, CI run of the README's results table)
   * - 25
     - The wake bench reads the settled amplitude as the amplitude at READY, so ready_amplitude cannot fail on a low threshold
     - high
     - Second wake in the nominal run, with a clamp across the tank sensed at its common mode and released so that the amplitude grows at about 1 mV/ns through the threshold, printed under amp_at_ready_v
     - wake bench, nominal run of every corner and crossing
     - on the old detector it read 0.487 V at ss, 1.62 V, -40 C, low resistor corner, below the 0.5 V floor; now 0.626 to 0.681 V over the crossings at 0.67 to 0.91 mV/ns (wake, nominal, schematic); 0.665, 0.677 and 0.649 V at tt, slow and fast (`signoff run signoff/rantank.toml`, schematic)
   * - 26
     - Duty cycle misses at slow with mismatch
     - high
     - The duty loop averages CLK once the clock gate's latch is open and the replica before, so every stage of the output path is inside the loop
     - duty bench, ten samples at every corner
     - 48.61 to 52.56, 48.86 to 53.10 and 48.76 to 52.85 % at tt, slow and fast, every cycle from the release, in the CI run of the README's results table, on the gated last stage of finding 40 (duty, schematic); 49.01 to 54.18 % over the three crossings (`signoff sim bench/crossing.toml duty --samples 10`); before the change 43.41 to 56.12 % at slow
   * - 27
     - Retiming flip-flops leave a metastable window at slow
     - medium
     - Four retiming flip-flops instead of two, which left the row missed after three recorded attempts, because the latch still samples gate_en at the flip; then the latch made to open the header of the gated last stage (finding 40), so that a late decision opens the header within the last stage's high input phase
     - window bench, bisection of the gate_en delay to 10 fs at slow, project row release_window
     - 51.87 % at slow, met (window, slow, schematic, CI run of the README's results table); 50.90 to 52.29 % at the three crossings; on the clock gate before, 38.13 % with four flip-flops and 19.8 % with two (release, schematic), and 31.52 % with a runt when the window bench runs on a scratch copy with that clock gate put back
   * - 28
     - Crossings ran the wake bench alone, one miss unrecorded, and the threshold bench took its common mode from a table keyed by the supply
     - medium
     - Threshold bench takes the common mode from a wake of the same corner in the same deck; `make crossing` runs the wake, threshold, duty, bufstart, release and window benches at the three crossings, with ten samples where a row has them; two crossings in CI on the wake and threshold rows
     - make crossing, signoff/crossing.toml
     - every crossing row met (make crossing and signoff/crossing.toml, schematic; the duty, bufstart, release and window crossings rerun on the gated last stage); the common mode at ff, 1.62 V, 85 C is now taken as 1.061 V from the circuit
   * - 29
     - Off bank bits swing above the supply
     - medium
     - Each off bit's inner nodes are tied to their own tank node through the bias PMOS, so they sit at the tank's DC level
     - wake bench printing the peak of the off bits' inner nodes at code 8, rows bank_node_swing (at most 1.98 V) and bank_node_junction (at most 0.1 V above VDD) at every corner and at the crossings
     - 1.754, 1.572 and 1.948 V at tt, slow and fast, below the supply, and 1.588, 1.847 and 1.641 V at the three crossings (wake, nominal, schematic, unit-capacitor bank); 2.415 V at fast before the change; the drawn bank's nodes are not yet judged extracted, because the macro's benches still simulate the core's schematic
   * - 30
     - EN to the first CLK edge is not measured at its worst REFCLK phase
     - medium
     - Third wake in the macro bench, with REFCLK moved during the sleep before it so that a gated REFCLK rise lands 35 ps before READY; the post script fails unless READY comes at most 100 ps after that rise and CLK starts after the third rise that follows it
     - macro bench at tt, slow and fast; tests of the release script
     - 118.3, 121.7 and 117.5 ns at tt, slow and fast, with READY 33 to 35 ps after the placed rise (macro, schematic, last CI run); 86.41 ns at tt at the best phase (scratch copy of the macro deck)
   * - 31
     - After a short sleep the latch keeps its READY state and vref lags the hold node at release, so READY pulses for 1.3 to 1.4 ns at ff, 1.98 V, 85 C, high resistor corner (two of ten samples, 3 ns sleep)
     - high
     - Latch cleared to not-ready while bias-good is low; divider compensated by MIMs in the inverse ratio of its resistors
     - two wakes with a 3 ns sleep, ten samples, at that crossing (scratch deck, outside CI)
     - one READY rise a wake and no pulse in all ten samples (schematic)
   * - 32
     - The header's turn-on still lifts the replica's gate node by 0.25 to 0.56 V, so vref stands above the hold node for about 3 ns
     - low
     - None, the error delays READY and cannot raise it early
     - wake bench
     - EN to READY 23.0, 26.4 and 21.7 ns at tt, slow and fast, and 28.6 ns at ff, 1.98 V, 85 C with the high resistor corner (wake, schematic)
   * - 33
     - freq_at_ready (stretch) rose from 0.107 to 0.290 % at fast
     - low
     - None yet, the row is a stretch row and gates nothing
     - wake bench
     - 0.113, 0.017 and 0.230 % at tt, slow and fast, printed as a missed stretch row (wake, schematic)
   * - 34
     - Active current is above the plan's 6.8 mA budget, and the power bench left out the IREF pin
     - low
     - The power figure is now the VDD pin plus the IREF pin
     - power bench at tt
     - 7.74 mA at tt, of which 0.10 mA is the IREF pin, within the 8 mA limit (power, tt, schematic)
   * - 35
     - CI costs 169.7 CPU-minutes on the schematic, with no room for the extracted core, the model, the flow and the faults, and the release and bufloop runs take 8 to 11 minutes each
     - high
     - A 10 ps step where it moves no figure beyond what its row needs, four bufloop tones in one transient, a shorter threshold wake with its ramps moved by alter, the macro's placed wake in a deck of its own; then the slow-growth wake stopped at READY, the mismatch wakes ended at 60 ns, KLU and ngspice's default charge tolerance in the decks where they were measured to move no figure beyond its row's need, and the release bisection in a window deck of its own
     - `/usr/bin/time -v bash .ci/run` on a clean clone, and the README's cost table with each changed bench's figures old and new
     - 97.0 CPU-minutes in 14.9 minutes on 8 cores, longest run 186 s (release, slow), within the 120 CPU-minutes and 6 minutes allowed, with every changed bench's figures before and after in the README, section 4; 128.5 and 175.7 CPU-minutes in the two runs before, and 169.7 at the finding
   * - 36
     - Active current has 1.8 % of margin at tt
     - medium
     - Power bench kept on every change of the output path and, once it exists, on the extracted core
     - power bench at tt
     - 7.35 mA at tt since the four-stage replica was removed, 8 % under the limit (power, tt, schematic)
   * - 37
     - The high-resistor crossing's threshold row has 23 mV of room, and the unit-capacitor bank used it up
     - high
     - The cause was the comparator's offset draw, which the added capacitor instance reshuffled (rantank design failures, section 1.36); the threshold divider now taps 2 of 16 units, 1/8 in place of 1/7, with the unit-capacitor bank in the schematic
     - crossing configuration, threshold, 10 samples; `signoff sim bench/crossing.toml wake threshold --samples 10` at the three crossings
     - highest rising threshold 0.5808 V at the high-resistor crossing, 79 mV under the 0.66 V row; lowest 0.5319 V at the low-supply crossing against the 0.5 V floor; every other crossing row met (threshold and wake, ten samples, schematic)
   * - 38
     - More retiming stages cannot close the release window
     - medium
     - Retiming on a divided clock or faster flip-flops, after the specification is built
     - window bench, release_window at slow
     - 51.87 % at slow since the latch opens the header of the last stage, met, with no stage added (window, slow, schematic, CI run of the README's results table); 50.90, 49.47 and 52.29 % at the three crossings (`signoff sim bench/crossing.toml window --samples 0`)
   * - 39
     - A short sleep skips the duty loop's precharge, and CLK runs at 12 to 30 % for dozens of cycles
     - high
     - Precharge timer cleared in power-down by an NMOS on enb
     - macro bench with two sleeps of 8 ns, release_duty at every corner
     - release_duty 51.2, 51.8 and 51.9 % at tt, slow and fast; 11.82 % at slow on a copy without the clearing NMOS (macro, schematic)
   * - 40
     - The released clock's first cycles were never judged across mismatch, and miss 45 % at slow
     - high
     - Duty bench opens the gate 85 ns after EN and judges every CLK cycle from the first
     - duty bench, 10 samples at every corner
     - 50.68 to 53.11, 50.90 to 53.59 and 51.46 to 53.24 % at tt, slow and fast after the last stage became the gate, and 48.61 to 53.10 % over the three corners once the unit-capacitor bank gave the samples other draws, against 41.26 to 55.91 % at slow before (duty, schematic)
   * - 41
     - The retiming flip-flops may have no margin against CK's duty at slow
     - medium
     - Run at slow with CK near 45 and 55 %, outside CI
     - scratch copies of the release deck with the buffer's bias fixed, slow
     - gate opens at 45.06 %, never opens at 55.16 %, one cycle late near 53.3 %, with CK near 49.6 % in the nominal run; listed as release_ck_duty_high (rantank design failures, section 1.33)
   * - 42
     - CLK's last pulse is cut at power-down
     - low
     - Close the gate in a CK-low phase before the asynchronous clear, after the specification is built
     - none yet
     - not run, listed as clk_last_pulse
   * - 43
     - README called freq_in_band met, though no code reaches 2.400 GHz at fast extracted, and stated neither freq_at_ready's window nor IREF's current
     - medium
     - Documents corrected
     - tune, fast, extracted; wake, tt
     - 2.389 GHz at code 0; 0.29 % at READY

2 Cases of the second review
----------------------------

Three cases were raised on the plan after the second review. The first is finding 11. It is fixed, because the clock gate's flip-flops and latch are cleared while EN is low, and the two wakes of the macro bench cover it. The second is finding 13. It is fixed by the changes of findings 22 to 25: the threshold bench and its rows run with ten mismatch samples at every corner and at two crossings in CI, the highest rising threshold stays at least 0.1 V below the least settled amplitude everywhere, and no sample's rising threshold is below 0.5 V. The third is finding 12. It is fixed in the sequencer by deciding TIMEOUT at the (TCOUNT + 4)th gated edge, and the sequencer bench covers it with the and2 included and the EN rise swept over a whole REFCLK period.

3 Threshold margin
------------------

The 0.1 V of margin between the READY threshold and the settled amplitude is split at one amplitude, 0.866 V, at the three locked corners and at ff, 1.62 V, 85 C, because the threshold and wake benches share no results. The tank with the most loss, at ff, 1.98 V, 85 C with the high resistor and capacitor corner, settles lower, and there the split is 0.71 V. The table below gives the extremes of ten mismatch samples (threshold and wake benches, schematic, `signoff run` of signoff/rantank.toml and signoff/crossing.toml, and `make crossing` for the low resistor crossing). The thresholds are static: the comparator's trip points come from slow ramps of a differential offset both ways, and each is mapped to an amplitude through the detector's output at held LO amplitudes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Split (V)
     - Highest rising threshold (V)
     - Lowest rising threshold (V)
     - Least hysteresis (mV)
     - Least settled amplitude (V)
   * - tt
     - 0.866
     - 0.671
     - 0.617
     - 67
     - 1.154
   * - slow
     - 0.866
     - 0.676
     - 0.622
     - 53
     - 1.237
   * - fast
     - 0.866
     - 0.664
     - 0.608
     - 79
     - 1.122
   * - ff, 1.62 V, 85 C
     - 0.866
     - 0.639
     - 0.583
     - 69
     - 1.068
   * - ff, 1.98 V, 85 C, res and cap high
     - 0.71
     - 0.642
     - 0.587
     - 79
     - 0.788
   * - ss, 1.62 V, -40 C, res and cap low
     - 0.866
     - 0.693
     - 0.640
     - 53
     - 1.491

threshold_margin holds the rising threshold at or below 0.816 V and settled_over_threshold the settled amplitude at or above 0.916 V. At the high resistor crossing the same pair of rows holds them at 0.66 and 0.76 V. threshold_floor holds the rising threshold at or above 0.5 V, so that READY never rises below the amplitude that the specification allows. threshold_hysteresis holds the hysteresis at or above 20 mV of amplitude. The comparator's input hysteresis of about 28 mV then matches the 28 mV peak-to-peak ripple of the hold node at a settled amplitude (wake bench, fast, schematic), so READY does not chatter.

The hysteresis figures of the earlier threshold bench (1.7 to 7.4 mV at tt and 0.63 to 2.4 mV at fast) were the detector's lag read at two ramp rates. The static method gives 0.027, 0.21 and 0.015 mV for that comparator at tt, slow and fast.
