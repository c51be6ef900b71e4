.. ----------------------------------------------------------------------------
.. design_review.rst                      Findings of the plan's reviews
.. ----------------------------------------------------------------------------

rantank design review
=====================

1 Findings
----------

The plan was read against the specification by reviewers with no part in it, in three rounds, and the first four blocks were read again as netlists after they had been simulated. Each finding below was checked and the plan was changed. The table gives the failing case in short, its severity, the fix, the test or run that covers it and its result so far. A result names the bench, corner and view of the run. "Not run" means that the test does not exist yet, and the finding is then listed in signoff/pending.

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
     - not run; wake at code 8 gives 2.398 GHz at tt (schematic)
   * - 2
     - Complementary stack leaves 0.1 V for the tail at ss, 1.62 V, -40 C
     - high
     - lvt pair in moderate inversion, standard-threshold tail
     - wake bench printing the tail VDS at slow
     - tail VDS 0.40 V at slow, wake met at every corner (schematic)
   * - 3
     - Detector reference falls with the common mode at wake, READY with no amplitude
     - high
     - Replica copy of the detector on the common-mode sense, reset and clamp released by bias-good
     - ready_amplitude on the first READY rise at every corner
     - 0.946 V worst (fast), met (schematic)
   * - 4
     - Uncorrected stages skew the duty by 4 to 10 % at slow
     - high
     - Duty loop around the whole output path with a replica of the output stage
     - duty bench with mismatch, buffer_stability, release_duty
     - not run
   * - 5
     - Asynchronous gate enable cuts the first CLK pulse
     - high
     - Two CK-domain flip-flops retime gate_en
     - release bench, gate_en swept over one CK period at slow
     - not run
   * - 6
     - REFCLK clocks the sequencer's flip-flops in power-down, about 8 uA
     - high
     - REFCLK gated by EN in one kit and2
     - powerdown bench with REFCLK running
     - not run
   * - 7
     - IREF held low sinks a running reference
     - medium
     - Series switch opens the IREF path in power-down
     - powerdown bench with IREF from a transistor mirror
     - not run
   * - 8
     - Kick and imbalance decay before the core has gain
     - medium
     - Kick fired by bias-good
     - wake bench printing the tank voltage at bias-good
     - 0.19 mV at bias-good at tt, READY at 17.6 ns (schematic)
   * - 9
     - Threshold window closes at 85 C
     - high
     - Tail near 4.6 mA, threshold near 0.6 V, mismatch at every corner
     - ready_amplitude_mismatch at every corner
     - met at every corner, least 0.935 V at fast (schematic)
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
     - not run
   * - 12
     - The and2 adds a partial REFCLK edge at EN and flags a READY that meets TCOUNT
     - high
     - TIMEOUT decided at the (TCOUNT + 4)th gated edge
     - sequencer bench with the and2, EN swept over a REFCLK period
     - not run
   * - 13
     - Threshold with offset can exceed a settled amplitude that passes
     - high
     - Highest rising threshold 0.1 V below the least settled amplitude, wake time with mismatch
     - threshold bench with mismatch; wake_time_mismatch, settled_over_threshold
     - wake_time_mismatch 19.9 ns worst (slow); threshold bench not run
   * - 14
     - Detector header leaks 0.93 uA in power-down at fast
     - high
     - Header made hvt
     - powerdown bench at fast
     - not run; wake unchanged at 17.6 ns (tt)
   * - 15
     - Kit flip-flops too slow to retime at the LO rate
     - high
     - Own flip-flops sized at slow
     - release bench at slow
     - not run
   * - 16
     - Bench reference counted as macro current
     - medium
     - Reference on its own supply
     - power and powerdown benches
     - not run
   * - 17
     - Standard PMOS with VDD across them leak past the budget
     - high
     - hvt for every such PMOS, or an hvt header
     - powerdown bench with the split per block
     - not run
   * - 18
     - Power-down bench cannot see an IREF switch left closed
     - high
     - Power-down figure is the VDD pin plus the IREF pin
     - powerdown bench
     - not run
   * - 19
     - CLK leaves 109 to 157 ns after EN
     - high
     - Synchroniser and gate flip-flop reset by EN alone
     - macro bench printing EN to the first CLK edge
     - not run
   * - 20
     - A late-READY test contradicts finding 12
     - medium
     - The undecided window is written into the plan
     - sequencer bench without the late case
     - not run
   * - 21
     - Amplitude worst case at ff, 85 C, high resistor corner is not a corner
     - high
     - Crossing run of wake and threshold there
     - crossing run
     - not run
