# rantank

rantank is a 2.4 GHz LC oscillator hard macro on SKY130 (sky130A, 1.8 V devices) for a duty-cycled receiver. It takes a wake request on EN and delivers a ready, full-amplitude local oscillator within 120 ns, then releases a glitch-free gated clock on CLK. A complementary cross-coupled pair drives an off-core spiral of about 2 nH and a 4-bit MIM bank. A peak detector referenced to a matched replica and a comparator with hysteresis raise READY. An AC-coupled inverter buffer with a duty-cycle loop and a transistor-level clock gate drive CLK, and a small SystemVerilog sequencer clocked by the 32 MHz REFCLK opens the gate after READY, or raises TIMEOUT.

```
              IREF            CODE[3:0]
               |                  |
 EN --+----> [bias] --vtail--> [core: pair, tail, bank, kick] ===TP/TN=== [spiral ~2 nH]
      |         |  biasok            TP/TN
      |         +--------> [detector + replica] --vpk/vref--> [comparator] --+--> READY
      |                                                                      |
      |      [buffer on TP, duty loop] --ck--> [clock gate: retime, latch, AND] --> CLK (50 fF)
      |      [load replica on TN]                      ^ gate_en              |
      +--[and2]-- REFCLK --> [sequencer] --------------+<---------------------+
                               ^ TCOUNT[3:0]           +-------------------------> TIMEOUT
```

## 1 Results

The table below gives every row of the locked limits and the project's own rows. Each figure is from the schematic (leaf cells simulated with junction areas and the estimated wire loads of the top cell), made by one `signoff run signoff/rantank.toml` on a fresh clone (`bash .ci/run`), and each can be rerun alone with `signoff sim signoff/rantank.toml BENCH --corner CORNER`. A row with mismatch samples gives the worst of its ten samples at that corner. No row is judged on an extracted layout or on the model yet, because neither exists.

| Row | Limit | tt | slow | fast | Bench | Status |
|---|---|---|---|---|---|---|
| freq_in_band | 2.400 to 2.4835 GHz | 2.4543 | 2.4510 | 2.4481 | tune | met on the schematic |
| tune_step | at most 83.5 MHz | 33.7 | 37.6 | 29.6 | tune | met on the schematic |
| wake_time | at most 120 ns | 18.0 | 20.3 | 18.2 | wake | met on the schematic |
| ready_amplitude | at least 0.5 V | 0.967 | 1.081 | 0.911 | wake | met on the schematic |
| ready_amplitude_mismatch | at least 0.5 V, 10 samples | 0.948 | 1.064 | 0.897 | wake | met on the schematic |
| settled_amplitude | at least 0.6 V | 0.980 | 1.076 | 0.934 | wake | met on the schematic |
| freq_at_ready (stretch) | at most 0.2 % | 0.073 | 0.043 | 0.107 | wake | met on the schematic |
| duty_cycle | 45 to 55 %, 10 samples | 47.95 to 52.77 | 45.88 to 56.07 | 48.91 to 52.01 | duty | missed at slow, pending |
| active_current | at most 8 mA, tt | 6.35 | | | power | met on the schematic |
| powerdown_current | at most 2 uA, fast | | | 0.060 | powerdown | met on the schematic |
| main_typical | at most 120 ns, tt | 17.9 | | | macro | met on the schematic |
| main_corners | at most 120 ns | 17.9 | 20.3 | 17.9 | macro | met on the schematic |
| release_order | at least 0 ns | 79.8 | 77.8 | 79.8 | macro | met on the schematic |
| release_duty | 45 to 55 % | 50.3 | 45.9 | 50.4 | macro | met on the schematic |
| buffer_stability | at least 45 deg | 84.4 | 80.5 | 83.6 | bufloop | met on the schematic |
| buffer_startup | at most 120 ns | 26.3 | 20.7 | 13.6 | bufstart | met on the schematic |
| phase_noise (stretch) | at most -110 dBc/Hz, tt | -120.0 | | | noise | met on the schematic, an estimate |
| model_agreement | at most 15 % | not measured | not measured | not measured | model | pending, model not built |
| cycled_ready_amplitude | at least 0.5 V | not measured | not measured | not measured | model | pending, model not built |
| logic_bench | 0 failures | 0 | | | seq | met (RTL in Icarus) |
| logic_reset | 0 unknown outputs | 0 | | | seq | met (RTL in Icarus) |
| flow_violations and slacks | 0 violations, slack at least 0 ns | not measured | | | flow | pending, flow not built |
| threshold_margin (project) | at most 0.816 V, 10 samples | 0.744 | 0.641 | 0.815 | threshold | met on the schematic |
| settled_over_threshold (project) | at least 0.916 V, 10 samples | 0.963 | 1.058 | 0.917 | wake | met on the schematic |
| threshold_floor (project) | at least 0.5 V, 10 samples | 0.603 | 0.495 | 0.676 | threshold | missed at slow, pending |
| threshold_hysteresis (project) | at least 1 mV, 10 samples | 1.66 | 6.92 | 0.63 | threshold | missed at fast, pending |
| release_sweep (project) | 45 to 55 %, slow | | 45.96 | | release | met on the schematic |
| wake_time_mismatch (project) | at most 120 ns, 10 samples | 19.2 | 22.0 | 19.8 | wake | met on the schematic |

Every row that is not met, and every part that is not built yet, is listed with its reason in signoff/pending, which `signoff run` prints. The pending list also holds three cases found by the benches and not fixed yet: a 0.1 ps window of gate_en phase in which the first CLK cycle is short at slow (release_window), the duty cycle's spread at slow, and the crossing of fast transistors with the high resistor and capacitor corner, where the tank settles at 0.613 V and READY never rises (crossing_fast_rhigh, wake bench at that crossing, `make crossing`, outside CI). Their causes are recorded in the rantank design failures, sections 1.6 to 1.9.

### 1.1 Wake and release

The macro bench wakes the whole macro twice, with a sleep of 60 ns between, and reports the worse wake. The sequencer runs as its RTL through d_cosim, with bank code 7 (CLK at 2.455 GHz at tt in the power bench), TCOUNT 4 and REFCLK at 32 MHz. The figures below come from the same run as the table, on the schematic.

| Figure | tt | slow | fast |
|---|---|---|---|
| EN to READY (ns) | 17.9 | 20.3 | 17.9 |
| READY to the first CLK edge (ns) | 79.8 | 77.8 | 79.8 |
| EN to the first CLK edge (ns) | 111.7 | 112.0 | 111.4 |
| Energy from VDD, EN to the first CLK edge (pJ) | 1050 | 841 | 1254 |
| Worst duty of the first eight CLK cycles (%) | 50.3 | 45.9 | 50.4 |

READY to the first CLK edge is set by the sequencer, which opens the gate two to three REFCLK periods after READY. The narrowest first cycle at slow comes from the clock gate's driver, whose first pulse starts from fully settled nodes. The release bench sweeps the gate_en edge from a kit flip-flop over one CK period in 20 ps steps at slow, with the tank at 0.5 V differential, and gives 45.96 % as the worst first-eight-cycle duty over the 21 steps, with no runt and 1.75 to 2.14 ns from the REFCLK edge to the first CLK rise.

### 1.2 Tuning

The tune bench wakes the macro once for each of the 16 bank codes and measures the frequency over 12 periods once the amplitude has settled. The fixed MIM was cut from 20 x 20 um to 19.6 x 19.6 um, so that the band centre (2.44175 GHz) falls between codes 7 and 8 at tt. The code nearest the centre at each corner is given below (tune bench, schematic).

| Figure | tt | slow | fast |
|---|---|---|---|
| Code nearest the band centre | 7 | 7 | 7 |
| Its frequency (GHz) | 2.4543 | 2.4510 | 2.4481 |
| Codes in band | 4 | 3 | 3 |
| Range, code 15 to code 0 (GHz) | 2.251 to 2.671 | 2.230 to 2.690 | 2.266 to 2.641 |
| Largest step (MHz) | 33.7 | 37.6 | 29.6 |

### 1.3 READY threshold

The threshold bench drives the bias, detector and comparator, loaded as in the macro, with a 2.44 GHz differential source at the tank's running common mode through 75 ohm a side. The amplitude is ramped from 0.4 to 0.95 V and back twice, at 2 and 1 mV/ns, and each threshold is extrapolated to a static input from the two rates, which removes the comparator's lag of 5 to 10 mV. The 0.1 V between the highest rising threshold and the least settled amplitude is split at 0.866 V, as section 3 of the rantank design review explains. The extremes over ten mismatch samples are given below (threshold bench, schematic).

| Figure | tt | slow | fast |
|---|---|---|---|
| Rising threshold, peak differential (V) | 0.603 to 0.744 | 0.495 to 0.641 | 0.676 to 0.815 |
| Falling threshold (V) | 0.601 to 0.742 | 0.488 to 0.633 | 0.674 to 0.813 |
| Hysteresis (mV) | 1.7 to 7.4 | 6.9 to 11.5 | 0.6 to 2.4 |

### 1.4 Buffer

The duty, bufstart and bufloop benches run the whole analog part at code 7 with the gate held open. The duty figure is the cycle farthest from 50 % among the cycles from 70 to 80 ns, once the loop has settled. The loop's phase margin is measured in transient with a series source inserted into a copy of the buffer between the averager and the integrator's input, at up to five frequencies from 55 MHz down. Start-up is taken from EN to the last instant that the integrator output, averaged over 2 ns to remove the LO ripple, is more than 10 mV from its final value.

| Figure | tt | slow | fast |
|---|---|---|---|
| Duty, ten samples (%) | 47.95 to 52.77 | 45.88 to 56.07 | 48.91 to 52.01 |
| Phase margin (deg) | 84.4 | 80.5 | 83.6 |
| Loop crossover (MHz) | 15.1 | 16.9 | 20.6 |
| EN to bias within 10 mV (ns) | 26.3 | 20.7 | 13.6 |

### 1.5 Phase noise

ngspice has no periodic noise analysis, so the phase noise is an estimate. The noise bench settles the operating point with EN high in a transient with the tank damped, runs .noise there for the noise current across the tank (25.4 pA/sqrt(Hz) at tt), takes the tank capacitance (2.02 pF) from the slope of its susceptance and the amplitude from a transient, and computes L(1 MHz) = in^2 / (4 C^2 A^2 (2 pi 1 MHz)^2), which is Leeson's form with the tank's Q. It gives -120.0 dBc/Hz at tt (noise bench, tt, schematic). Tail noise folded down from twice the LO and flicker noise carried up by the pair are not in it.

### 1.6 Power-down current

The powerdown bench wakes the macro once, holds EN low for 1.2 us with REFCLK running, and averages the last 1.1 us at fast (ff, 1.98 V, 85 C). The sequencer runs there as its Yosys netlist on the kit's cells, and IREF comes from a PMOS mirror on the bench's own supply. Each block's share is given below in nA.

| EN cells | Bias | Core | Detector | Comparator | Buffer | Load replica | Clock gate | Sequencer and and2 | IREF pin | Total |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.35 | 0.28 | 37.3 | 0.15 | 2.17 | 6.37 | 5.49 | 0.85 | 6.49 | 1.01 | 60.5 |

## 2 Use

The project needs the tools of the machine it was written on: xschem, ngspice (with d_cosim and Icarus), Icarus Verilog, Yosys, Tcl, GNU make, the sky130A kit under `$PDK_ROOT`, and the sign-off command `signoff`, which judges every figure against the locked limits. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | builds the netlists, the spiral model and the sequencer's views, then runs the whole macro at tt and prints its figures |
| `make crossing` | runs the wake bench at the corner crossings of fast transistors at 85 C with the low supply and with the high resistor and capacitor corner, outside CI |
| `make test` | builds everything, runs the project's own tests and `signoff run` on every configuration in signoff/ |

The inductor calculator is called as `tclsh inductor/spiral.tcl -turns N -width UM -spacing UM -inner UM [-out FILE]` or `tclsh inductor/spiral.tcl -tank-freq HZ -tank-cap F`, and prints one `name = value` line per figure.

## 3 Files

The views are kept one folder each, as listed below.

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, the sources of the analog blocks |
| netlist/ | the top cell above the leaves, and the sequencer's co-simulation wrapper |
| rtl/ | the sequencer in SystemVerilog |
| inductor/ | the spiral calculator |
| bench/ | ngspice decks, the command benches and measurement scripts in Tcl, and the sequencer's Icarus testbench |
| tools/ | conversion of the sequencer's gate-level netlist to SPICE |
| signoff/ | the sign-off configuration, the locked limits copy and the pending list |
| tests/ | tests of the calculator and of every measurement script, with their cases |
| doc/ | design review and failures |

One `signoff run` took 17 to 19.5 minutes on 8 cores in the last three CI runs (1094, 1012 and 1154 s for its benches, 113 to 124 CPU-minutes), close to the 20 minutes that CI is held to. The table below gives what each bench cost in the first of them, each run on one core while the others ran beside it.

| Bench | Runs | Time per run (s) | CPU (min) |
|---|---|---|---|
| tune | 3 | 195 to 201 | 9.9 |
| wake | 33 | 27 to 39 | 17.3 |
| threshold | 30 | 78 to 91 | 41.4 |
| macro | 3 | 242 to 322 | 14.1 |
| power | 1 | 180 | 3.0 |
| powerdown | 1 | 274 | 4.6 |
| release | 1 | 234 | 3.9 |
| duty | 30 | 27 to 43 | 16.3 |
| bufstart | 3 | 36 to 41 | 1.9 |
| bufloop | 3 | 226 to 229 | 11.4 |
| noise | 1 | 37 | 0.6 |
| seq | 1 | under 1 | 0 |
