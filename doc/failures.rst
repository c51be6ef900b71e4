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

