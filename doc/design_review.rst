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
     - not run; wake at code 8 gives 2.411 GHz at tt (schematic)
   * - 2
     - Complementary stack leaves 0.1 V for the tail at ss, 1.62 V, -40 C
     - high
     - lvt pair in moderate inversion, standard-threshold tail
     - wake bench printing the tail VDS at slow
     - tail VDS 0.41 V at slow, wake met at every corner (wake, schematic)
   * - 3
     - Detector reference falls with the common mode at wake, READY with no amplitude
     - high
     - Replica copy of the detector on the common-mode sense, reset and clamp released by bias-good
     - ready_amplitude on the first READY rise at every corner
     - 0.892 V worst at fast over the mismatch run, met (wake, schematic)
   * - 4
     - Uncorrected stages skew the duty by 4 to 10 % at slow
     - high
     - Duty loop around the whole output path with a replica of the output stage
     - duty bench with mismatch, buffer_stability, release_duty
     - release_duty 46.1 % worst at slow without mismatch (macro, schematic); duty bench with mismatch not run
   * - 5
     - Asynchronous gate enable cuts the first CLK pulse
     - high
     - Two CK-domain flip-flops retime gate_en
     - release bench, gate_en swept over one CK period at slow
     - release bench not written; a run of the clock gate alone at slow over 21 phases, outside the project benches, gave 46.4 to 50.3 %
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
     - tank at 7.9 mV when bias-good rises at tt, 31 mV at fast, so growth has already begun; READY at 18.0 ns (wake, schematic)
   * - 9
     - Threshold window closes at 85 C
     - high
     - Tail near 4.6 mA, threshold near 0.6 V, mismatch at every corner
     - ready_amplitude_mismatch at every corner
     - met at every corner, least 0.892 V at fast (wake, schematic)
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
     - both wakes of the macro bench release after READY, 78.0 ns least lag at slow (schematic)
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
     - threshold bench with mismatch; wake_time_mismatch, settled_over_threshold
     - wake_time_mismatch 22.0 ns worst at slow (wake, schematic); threshold bench not run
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
     - release bench not written; flip-flop clock to Q 124 ps median at slow in a run of the clock gate alone
   * - 16
     - Bench reference counted as macro current
     - medium
     - Reference on its own supply
     - power and powerdown benches
     - power and powerdown take the reference from a supply of its own, 6.34 mA at tt
   * - 17
     - Standard PMOS with VDD across them leak past the budget
     - high
     - hvt for every such PMOS, or an hvt header
     - powerdown bench with the split per block
     - 60.4 nA in all, split by block (powerdown, fast, schematic)
   * - 18
     - Power-down bench cannot see an IREF switch left closed
     - high
     - Power-down figure is the VDD pin plus the IREF pin
     - powerdown bench
     - VDD pin plus IREF pin, 60.4 nA (powerdown, fast, schematic)
   * - 19
     - CLK leaves 109 to 157 ns after EN
     - high
     - Synchroniser and gate flip-flop reset by EN alone
     - macro bench printing EN to the first CLK edge
     - EN to the first CLK edge 112.0 ns worst, READY to CLK 78.0 to 80.0 ns (macro, schematic); gate within three periods in the seq bench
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
     - not run

2 Cases of the second review
----------------------------

Three cases were raised on the plan after the second review. The first is finding 11 and is covered by the two wakes of the macro bench, with the clock gate's flip-flops and latch cleared while EN is low. The second is finding 13, whose project rows wake_time_mismatch and settled_over_threshold run now, while the threshold bench that splits the 0.1 V margin is still pending. The third is finding 12, fixed in the sequencer by deciding TIMEOUT at the (TCOUNT + 4)th gated edge and covered by the sequencer bench, which includes the and2 and sweeps the EN rise over a whole REFCLK period.
