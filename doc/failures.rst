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
