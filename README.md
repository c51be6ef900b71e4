# rantank

rantank is a 2.4 GHz LC oscillator hard macro on SKY130 (sky130A, 1.8 V devices) for a duty-cycled receiver. It takes a wake request on EN and delivers a ready, full-amplitude local oscillator within 120 ns, then releases a glitch-free gated clock on CLK. A complementary cross-coupled pair drives an off-core spiral of about 2 nH and a 4-bit MIM bank. A peak detector referenced to a matched replica raises READY through a comparator with hysteresis, at a threshold set by a ratio of like resistors. An AC-coupled inverter buffer and a transistor-level clock gate drive CLK, with a duty-cycle loop that averages CLK itself once the gate is open, and a small SystemVerilog sequencer clocked by the 32 MHz REFCLK opens the gate after READY, or raises TIMEOUT.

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

The table below gives every row of the locked limits and the project's own rows. Each figure is from the schematic (leaf cells simulated with junction areas and the estimated wire loads of the top cell), made by one `signoff run signoff/rantank.toml` on a fresh clone (`bash .ci/run`, on the commit that doubled the duty loop's OTA tails), and each can be rerun alone with `signoff sim signoff/rantank.toml BENCH --corner CORNER`. A row with mismatch samples gives the range of its ten samples at that corner. No row is judged on an extracted layout or on the model yet, because neither exists.

| Row | Limit | tt | slow | fast | Bench | Status |
|---|---|---|---|---|---|---|
| freq_in_band | 2.400 to 2.4835 GHz | 2.4402 | 2.4414 | 2.4370 | tune | met on the schematic |
| tune_step | at most 83.5 MHz | 32.7 | 38.0 | 29.1 | tune | met on the schematic |
| wake_time | at most 120 ns | 23.0 | 26.4 | 21.7 | wake | met on the schematic |
| ready_amplitude | at least 0.5 V | 0.664 | 0.678 | 0.649 | wake | met on the schematic, slow-growth wake |
| ready_amplitude_mismatch | at least 0.5 V, 10 samples | 1.131 to 1.160 | 1.236 to 1.262 | 1.078 to 1.104 | wake | met on the schematic |
| settled_amplitude | at least 0.6 V | 1.173 | 1.257 | 1.141 | wake | met on the schematic |
| freq_at_ready (stretch) | at most 0.2 % | 0.125 | 0.017 | 0.211 | wake | missed at fast on the schematic, gates nothing |
| duty_cycle | 45 to 55 %, 10 samples | 50.94 to 52.47 | 50.95 to 52.52 | 50.06 to 51.27 | duty | met on the schematic |
| active_current | at most 8 mA, tt | 7.86 | | | power | met on the schematic |
| powerdown_current | at most 2 uA, fast | | | 0.063 | powerdown | met on the schematic |
| main_typical | at most 120 ns, tt | 23.0 | | | macro | met on the schematic |
| main_corners | at most 120 ns | 23.0 | 26.4 | 21.6 | macro | met on the schematic |
| release_order | at least 0 ns | 75.7 | 72.6 | 76.9 | macro | met on the schematic |
| release_duty | 45 to 55 % | 51.2 | 46.7 | 51.0 | macro | met on the schematic |
| buffer_stability | at least 45 deg | 87.6 | 84.8 | 88.1 | bufloop | met on the schematic |
| buffer_startup | at most 120 ns | 64.1 | 36.4 | 15.7 | bufstart | met on the schematic |
| phase_noise (stretch) | at most -110 dBc/Hz, tt | not measured | | | noise | not measured, the bench's operating point fails to converge (signoff/pending) |
| model_agreement | at most 15 % | not measured | not measured | not measured | model | pending, model not built |
| cycled_ready_amplitude | at least 0.5 V | not measured | not measured | not measured | model | pending, model not built |
| logic_bench | 0 failures | 0 | | | seq | met (RTL in Icarus) |
| logic_reset | 0 unknown outputs | 0 | | | seq | met (RTL in Icarus) |
| flow_violations and slacks | 0 violations, slack at least 0 ns | not measured | | | flow | pending, flow not built |
| threshold_margin (project) | at most 0.816 V, 10 samples | 0.628 to 0.666 | 0.632 to 0.671 | 0.620 to 0.658 | threshold | met on the schematic |
| settled_over_threshold (project) | at least 0.916 V, 10 samples | 1.154 to 1.181 | 1.238 to 1.266 | 1.122 to 1.149 | wake | met on the schematic |
| threshold_floor (project) | at least 0.5 V, 10 samples | 0.628 to 0.666 | 0.632 to 0.671 | 0.620 to 0.658 | threshold | met on the schematic |
| threshold_hysteresis (project) | at least 20 mV, 10 samples | 67 to 83 | 53 to 68 | 78 to 95 | threshold | met on the schematic |
| release_sweep (project) | 45 to 55 %, slow | | 46.73 | | release | met on the schematic |
| release_window (project) | 45 to 55 %, slow | | 38.13 | | release | missed on the schematic after recorded attempts (signoff/pending) |
| bank_node_swing (project) | at most 1.98 V | 1.755 | 1.575 | 1.948 | wake | met on the schematic |
| bank_node_junction (project) | at most 0.1 V over VDD | -0.045 | -0.045 | -0.032 | wake | met on the schematic |
| wake_time_mismatch (project) | at most 120 ns, 10 samples | 21.8 to 24.2 | 24.3 to 28.4 | 21.2 to 22.4 | wake | met on the schematic |

Every row that is not met, and every part that is not built yet, is listed with its reason in signoff/pending, which `signoff run` prints. Besides the model, the flow, the datasheet and the planted faults, the list holds release_window, missed after recorded attempts (rantank design failures, section 1.7), the stretch row freq_at_ready at fast, the noise bench's operating point, and the drawn core, which is not in the project yet.

### 1.1 Crossings

The locked corners pair each resistor corner with the temperature that hides it, so every block's shortest bench also runs at three crossings. Two of them are judged in CI by signoff/crossing.toml, on the wake and threshold rows, and `make crossing` runs the wake, threshold, duty, bufstart and release benches at all three. The figures below are from the schematic. The wake and threshold figures come from `make crossing`, with ten samples where a row has them and the nominal figures from the nominal run of the same command. That run was made before the duty loop's OTA tails were doubled, a change inside the buffer, which the threshold bench does not hold and the wake bench holds only as a load on the tank. The duty figures come from `signoff sim bench/crossing.toml duty --samples 10`, and the bufstart and release figures from `signoff sim bench/crossing.toml bufstart release --samples 0`, all three after that change.

| Figure | ff, 1.62 V, 85 C, res and cap low | ff, 1.98 V, 85 C, res and cap high | ss, 1.62 V, -40 C, res and cap low |
|---|---|---|---|
| EN to READY, ten samples (ns) | 20.98 to 22.56 | 27.91 to 29.79 | 23.96 to 27.99 |
| Amplitude at READY, slow-growth wake, nominal (V) | 0.626 | 0.653 | 0.683 |
| Settled amplitude, ten samples (V) | 1.068 to 1.093 | 0.787 to 0.810 | 1.492 to 1.514 |
| Peak of an off bank bit's inner node, nominal (V) | 1.588 | 1.850 | 1.642 |
| Rising threshold, ten samples (V) | 0.594 to 0.633 | 0.599 to 0.637 | 0.649 to 0.689 |
| Hysteresis, ten samples (mV) | 68 to 85 | 78 to 95 | 52 to 68 |
| Tank common mode taken by the threshold bench (V) | 1.061 | 1.466 | 0.888 |
| Split of the 0.1 V margin (V) | 0.866 | 0.71 | 0.866 |
| Duty cycle, ten samples (%) | 50.15 to 51.45 | 49.78 to 51.27 | 51.18 to 52.46 |
| EN to buffer bias within 10 mV, nominal (ns) | 33.9 | 17.7 | 24.5 |
| Worst first-eight-cycle duty over the gate_en sweep, nominal (%) | 49.36 | 50.94 | 46.06 |
| Worst first-eight-cycle duty at the bisected gate_en phase, nominal (%) | 49.38 | 50.94 | 45.95 |

The high resistor crossing has the tank with the most loss, so its split is lower. At ss, 1.62 V, -40 C with the low resistor corner the off bank bit's inner node, which follows its tank node, peaks 22 mV above the 1.62 V supply, within the 0.1 V that the junction row allows. The duty, buffer start-up and release figures are met at all three crossings. Before the OTA tails were doubled, the duty loop fell into a limit cycle of about 7 ns at the cold crossing when the release bench drove it with 0.25 V on each tank node, and that bench gave no figure there (rantank design failures, section 1.25).

### 1.2 Wake and release

The macro bench wakes the whole macro three times, each after a sleep of 60 ns. The first two wakes give the worse-wake figures of the table. Before the third, the bench halts the transient in the sleep, measures the second wake's READY time and moves REFCLK so that a gated REFCLK rise lands 35 ps before READY. READY then just misses that rise, which delays the clock release most, and the post script fails unless READY comes at most 100 ps after it. The sequencer runs as its RTL through d_cosim, with bank code 7, TCOUNT 4 and REFCLK at 32 MHz. The figures below come from the same run as the table, on the schematic.

| Figure | tt | slow | fast |
|---|---|---|---|
| EN to READY (ns) | 23.0 | 26.4 | 21.6 |
| READY to the first CLK edge (ns) | 75.7 | 72.6 | 76.9 |
| EN to the first CLK edge (ns) | 112.6 | 112.7 | 112.2 |
| EN to the first CLK edge, READY 33 to 35 ps after a REFCLK rise (ns) | 118.3 | 121.7 | 117.5 |
| Energy from VDD, EN to the first CLK edge (pJ) | 1286 | 1028 | 1520 |
| Worst duty of the first eight CLK cycles (%) | 51.2 | 46.7 | 51.0 |

READY to the first CLK edge is set by the sequencer, which opens the gate two to three REFCLK periods after READY, and by the clock gate's four retiming flip-flops. The REFCLK phase therefore moves EN to the first CLK edge by one period, and at tt it was 86.41 ns with READY 41 ps before a REFCLK rise (scratch copy of the macro deck, tt, schematic, on the gate with two flip-flops). No limit of the specification applies to EN to the first CLK edge. The narrowest first cycle at slow comes from the clock gate's driver, whose first pulse starts from fully settled nodes. The release bench sweeps the gate_en edge from a kit flip-flop over one CK period in 20 ps steps at slow, with the tank at 0.5 V differential, and then bisects the gate_en delay to 10 fs at the phase where the first CLK edge moves by one CK period. In the CI run the sweep's worst first-eight-cycle duty is 46.73 %, and the bisected bounds give 38.13 % on the early side and 46.79 % on the late side, so release_window is missed (release bench, slow, schematic). The third wake places REFCLK from the second wake's READY time in the same run, and no limit applies to its figure, which exceeds 120 ns at slow by 1.7 ns.

### 1.3 Tuning

The tune bench wakes the macro once for each of the 16 bank codes and measures the frequency over 12 periods once the amplitude has settled. The fixed MIM is 18.4 x 18.4 um, so that code 7 stays nearest the band centre (2.44175 GHz) with the 6.0 mA tail. The figures are from the tune bench of the CI run, on the schematic.

| Figure | tt | slow | fast |
|---|---|---|---|
| Code nearest the band centre | 7 | 7 | 7 |
| Its frequency (GHz) | 2.4402 | 2.4414 | 2.4370 |
| Codes in band | 3 | 3 | 3 |
| Range, code 15 to code 0 (GHz) | 2.243 to 2.652 | 2.226 to 2.681 | 2.258 to 2.625 |
| Largest step (MHz) | 32.7 | 38.0 | 29.1 |

### 1.4 READY threshold

READY rises when the hold node of the peak detector exceeds vref, a tap of 14 like res_high_po units between the detector's switched supply and the replica output, vref = vrep + (vdd - vrep) / 7. The threshold is therefore a ratio of like resistors and does not follow the sheet resistance. The comparator's latch trips at a current ratio of 1.5, set by six unit fingers in each cross-coupled device against four in each diode, which gives about +/- 14 mV at its input (13.99 and -13.92 mV at tt, `signoff sim signoff/rantank.toml threshold --corner tt --samples 0`, schematic) and 53 to 99 mV of amplitude over the ten samples of every corner (same CI run as the table).

The threshold bench first wakes the oscillator at the same corner and takes the tank's running common mode from it. It then ramps a differential offset on TP and TN slowly both ways to find the comparator's static trip points, and holds the LO at a ladder of amplitudes to find the detector's output. Each trip point is mapped to an amplitude through that ladder. The figures are in the results table and in section 1.1, and the split of the 0.1 V margin is explained in section 3 of the rantank design review.

The wake bench also runs a slow-growth wake in the nominal run of every corner. A clamp across the tank, biased from a replica at the tank's common mode, is released so that the amplitude grows at about 1 mV/ns through the threshold, and its amplitude at READY is printed as amp_at_ready_v beside the free wake's. On the old detector it read 0.487 V at the low resistor crossing, below the 0.5 V floor, which shows that the row can fail (`signoff sim bench/crossing.toml wake --corner slow_rlow --samples 0`, schematic, before the detector changed).

### 1.5 Buffer

The duty loop averages the replica of the output stage until the clock gate's latch opens, and CLK itself from then on, so the gate's NAND and driver are inside the loop once CLK runs. The first cycles after a release still carry the replica's mismatch against CLK until the loop has settled on CLK. The duty, bufstart and bufloop benches run the whole analog part at code 7 with the gate held open. The figures below come from the same CI run as the table, on the schematic. The duty figure is the cycle farthest from 50 % among the cycles from 70 to 80 ns, once the loop has settled. The loop's phase margin is measured in transient with a series source inserted into a copy of the buffer between the averager and the integrator's input. Start-up is taken from EN to the last instant that the integrator output, averaged over 2 ns to remove the LO ripple, is more than 10 mV from its final value.

| Figure | tt | slow | fast |
|---|---|---|---|
| Duty, ten samples (%) | 50.94 to 52.47 | 50.95 to 52.52 | 50.06 to 51.27 |
| Phase margin (deg) | 87.6 | 84.8 | 88.1 |
| EN to bias within 10 mV (ns) | 64.1 | 36.4 | 15.7 |

### 1.6 Phase noise

ngspice has no periodic noise analysis, so the phase noise is an estimate. The noise bench settles the operating point with EN high in a transient with the tank damped, runs .noise there for the noise current across the tank (27.3 pA/sqrt(Hz) at tt), takes the tank capacitance (2.01 pF) from the slope of its susceptance and the amplitude from a transient (1.19 V), and computes L(1 MHz) = in^2 / (4 C^2 A^2 (2 pi 1 MHz)^2), which is Leeson's form with the tank's Q. It gave -120.8 dBc/Hz at tt before the duty loop's select and the clock gate's four flip-flops (noise bench, tt, schematic, `signoff sim signoff/rantank.toml noise --corner tt`). Since then .noise finds no operating point from the settled nodes and falls back to a transient one, which the bench refuses, so the figure is not measured (rantank design failures, section 1.26). Tail noise folded down from twice the LO and flicker noise carried up by the pair are not in it.

### 1.7 Power-down current

The powerdown bench wakes the macro once, holds EN low for 1.2 us with REFCLK running, and averages the last 1.1 us at fast (ff, 1.98 V, 85 C). The sequencer runs there as its Yosys netlist on the kit's cells, and IREF comes from a PMOS mirror on the bench's own supply. Each block's share is given below in nA (powerdown bench, fast, schematic, the same CI run as the table).

| EN cells | Bias | Core | Detector | Comparator | Buffer | Load replica | Clock gate | Sequencer and and2 | IREF pin | Total |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.35 | 0.26 | 40.1 | 0.15 | 1.41 | 6.49 | 5.49 | 0.95 | 6.49 | 1.01 | 62.7 |

## 2 Use

The project needs the tools of the machine it was written on: xschem, ngspice (with d_cosim and Icarus), Icarus Verilog, Yosys, Tcl, GNU make, the sky130A kit under `$PDK_ROOT`, and the sign-off command `signoff`, which judges every figure against the locked limits. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | builds the netlists, the spiral model and the sequencer's views, then runs the whole macro at tt and prints its figures |
| `make crossing` | runs the wake, threshold, duty, bufstart and release benches at the three corner crossings, with ten samples where a row has them, outside CI |
| `make test` | builds everything, runs the project's own tests and `signoff run` on every configuration in signoff/ (signoff/rantank.toml and signoff/crossing.toml) |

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
| signoff/ | the sign-off configurations of the macro and of two corner crossings, the locked limits copies and the pending list |
| tests/ | tests of the calculator and of every measurement script, with their cases |
| doc/ | design review and failures |

The last CI run on a fresh clone (`bash .ci/run`, on the commit that doubled the duty loop's OTA tails) took 30.5 minutes on 8 cores, 1536 s for the benches of signoff/rantank.toml and 278 s for those of signoff/crossing.toml, with another job on two more cores beside it for its first half, which is over the 30 minutes that CI aims at. The table below gives what each bench cost in that run, each run on one core while the others ran beside it, taken from the times of its files.

| Configuration | Bench | Runs | Time per run (s) | CPU (min) |
|---|---|---|---|---|
| rantank | tune | 3 | 229 to 239 | 11.7 |
| rantank | wake | 33 | 32 to 256 | 30.1 |
| rantank | threshold | 30 | 44 to 50 | 23.2 |
| rantank | macro | 3 | 442 to 552 | 24.7 |
| rantank | power | 1 | 200 | 3.3 |
| rantank | powerdown | 1 | 266 | 4.4 |
| rantank | release | 1 | 470 | 7.8 |
| rantank | duty | 30 | 32 to 37 | 17.2 |
| rantank | bufstart | 3 | 49 to 59 | 2.7 |
| rantank | bufloop | 3 | 472 to 677 | 27.2 |
| rantank | noise | 1 | 49 | 0.8 |
| rantank | seq | 1 | under 1 | 0 |
| rantank_crossing | wake | 22 | 31 to 207 | 17.5 |
| rantank_crossing | threshold | 22 | 43 to 49 | 16.6 |
