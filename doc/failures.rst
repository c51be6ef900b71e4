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
   The duty bench with ten mismatch samples gave 45.88 to 56.07 % at slow (ss, 1.62 V, -40 C), so one sample misses 55 %, while tt gave 47.95 to 52.77 % and fast 48.91 to 52.01 %. In the failing sample the loop holds its replica of the output stage at 50.68 % and the averager matches the reference to 0.2 mV, so the loop itself works. The 5.4 % between the replica and CLK builds up in the clock gate's own NAND and inverters, which the loop does not see and whose devices do not match the replica's. At slow each of these stages skews the duty by 6 to 8 % on its own, so a small mismatch moves it by 1 to 2 % per stage. The fix lies in the clock gate, with larger devices in its NAND and first two inverters and in their replica in the buffer, or a loop taken from CLK itself. It is not made yet, and duty_cycle stays on the pending list (duty bench, slow, schematic).

1.7 Release window at slow between the sweep's steps
   The release bench sweeps gate_en over one CK period in 20 ps steps at slow and gives 45.96 % worst, with no runt (release bench, slow, schematic). Finer runs outside the bench, between the steps at 357.2 and 357.4 ps of REFCLK delay, found a window of about 0.1 ps in which the first CLK cycle is short, down to 38.6 %. Each master latch of the retiming flip-flops needs nearly the whole CK-low phase (about 200 ps) to be written at slow, so the second flip-flop captures only if the first resolves within about 80 ps. Inside the window the second stage's output is up to 100 ps late and the gate rises at or after the CK edge. About two wakes in ten thousand at slow would see it. Widening the master keepers alone gave nothing, and a local buffer on gate_en with larger master and slave devices made the second flip-flop capture but loaded CK enough to bring the first cycle to 45.65 %. The fix needs new sizes for the masters, an input buffer and more drive in the CLK driver chain together, and is not made yet. The window is on the pending list as release_window.

1.8 READY threshold spread and hysteresis
   The threshold bench with ten mismatch samples gives static rising thresholds of 0.603 to 0.744 V at tt, 0.495 to 0.641 V at slow and 0.676 to 0.815 V at fast, a sigma near 0.05 V against the 0.08 V at 3 sigma of the budget (threshold bench, schematic). One slow sample would raise READY below 0.5 V on a slowly growing tank, and at fast the 0.1 V between the highest threshold and the least settled amplitude (0.917 V) is met with about 1 mV to spare. A hand estimate from the kit's mismatch coefficients, not simulated, puts most of the spread in the comparator's 4/0.5 lvt input pair, the 1/0.5 sink that sets the detector's offset through XRO, and the 4/0.15 followers. The static hysteresis is 1.7 to 7.4 mV at tt and only 0.63 to 2.4 mV at fast, so the comparator's hysteresis nearly vanishes there. A first attempt with an 8/1 input pair and 2/1 sinks was reverted, because the longer sinks no longer matched the 0.5 um bias diode, carried about 16 uA instead of 10 uA and raised the threshold above 0.9 V. A second attempt should keep the sinks at the diode's length and scale the pair and followers by area alone. threshold_floor and threshold_hysteresis stay on the pending list.

1.9 No READY at the crossing of fast transistors and slow passives
   The wake bench was run outside CI (`make crossing`) at ff, 1.98 V, 85 C with the high resistor and capacitor corner, the crossing of passives against transistors. The spiral's series resistance is highest there, so the tank settles at 0.613 V, and READY never rises because the rising threshold at fast is near 0.76 V (wake bench, nominal, schematic). The same bench at ff, 1.62 V, 85 C with the low corner settles at 0.892 V and gives READY at 18.3 ns. The fix needs more tail current at hot or a threshold that follows the tank's loss, and is not made yet. The case is on the pending list as crossing_fast_rhigh.

1.10 Threshold bench read the comparator's lag as hysteresis
   The first threshold bench ramped the amplitude once at 0.83 mV/ns and took each threshold where READY crossed. Near its trip point the comparator settles in about 7 ns, so each threshold trailed the amplitude by 3 to 5 mV, and the printed hysteresis of 10 to 25 mV was mostly that lag counted twice. A row holding the hysteresis above zero could not have failed. The bench now ramps up and down twice, at 2 and 1 mV/ns, and extrapolates each threshold to a static input. The static hysteresis is 0.63 mV at fast in the worst sample, which is on the pending list (threshold bench, schematic).
