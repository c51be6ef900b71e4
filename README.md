# rantank

rantank is a 2.4 GHz LC oscillator hard macro on SKY130 (sky130A, 1.8 V devices) for a duty-cycled receiver. It takes a wake request on EN and delivers a ready, full-amplitude local oscillator within 120 ns, then releases a glitch-free gated clock on CLK. A complementary cross-coupled pair drives an off-core spiral of about 2 nH and a 4-bit MIM bank. A peak detector referenced to a matched replica raises READY through a comparator with hysteresis, at a threshold set by a ratio of like resistors. An AC-coupled inverter buffer with a duty-cycle loop and a transistor-level clock gate drive CLK, and a small SystemVerilog sequencer clocked by the 32 MHz REFCLK opens the gate after READY, or raises TIMEOUT.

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

The table below gives every row of the locked limits and the project's own rows. Each figure is from the schematic (leaf cells simulated with junction areas and the estimated wire loads of the top cell), made by one `signoff run signoff/rantank.toml` on a fresh clone (`bash .ci/run`), and each can be rerun alone with `signoff sim signoff/rantank.toml BENCH --corner CORNER`. A row with mismatch samples gives the range of its ten samples at that corner. No row is judged on an extracted layout or on the model yet, because neither exists.

| Row | Limit | tt | slow | fast | Bench | Status |
|---|---|---|---|---|---|---|
| freq_in_band | 2.400 to 2.4835 GHz | 2.4416 | 2.4425 | 2.4389 | tune | met on the schematic |
| tune_step | at most 83.5 MHz | 33.8 | 39.0 | 29.9 | tune | met on the schematic |
| wake_time | at most 120 ns | 23.0 | 26.4 | 21.7 | wake | met on the schematic |
| ready_amplitude | at least 0.5 V | 0.665 | 0.677 | 0.649 | wake | met on the schematic, slow-growth wake |
| ready_amplitude_mismatch | at least 0.5 V, 10 samples | 1.130 to 1.160 | 1.236 to 1.262 | 1.077 to 1.105 | wake | met on the schematic |
| settled_amplitude | at least 0.6 V | 1.172 | 1.257 | 1.141 | wake | met on the schematic |
| freq_at_ready (stretch) | at most 0.2 % | 0.113 | 0.017 | 0.230 | wake | missed at fast on the schematic, gates nothing |
| duty_cycle | 45 to 55 %, 10 samples | 48.69 to 51.73 | 46.43 to 53.93 | 49.39 to 51.22 | duty | met on the schematic |
| active_current | at most 8 mA, tt | 7.74 | | | power | met on the schematic |
| powerdown_current | at most 2 uA, fast | | | 0.071 | powerdown | met on the schematic |
| main_typical | at most 120 ns, tt | 23.0 | | | macro | met on the schematic |
| main_corners | at most 120 ns | 23.0 | 26.4 | 21.6 | macro | met on the schematic |
| release_order | at least 0 ns | 74.7 | 71.7 | 76.2 | macro | met on the schematic |
| release_duty | 45 to 55 % | 50.3 | 46.0 | 50.4 | macro | met on the schematic |
| buffer_stability | at least 45 deg | 85.8 | 82.9 | 85.7 | bufloop | met on the schematic |
| buffer_startup | at most 120 ns | 37.3 | 32.3 | 28.0 | bufstart | met on the schematic |
| phase_noise (stretch) | at most -110 dBc/Hz, tt | -120.8 | | | noise | met on the schematic, an estimate |
| model_agreement | at most 15 % | not measured | not measured | not measured | model | pending, model not built |
| cycled_ready_amplitude | at least 0.5 V | not measured | not measured | not measured | model | pending, model not built |
| logic_bench | 0 failures | 0 | | | seq | met (RTL in Icarus) |
| logic_reset | 0 unknown outputs | 0 | | | seq | met (RTL in Icarus) |
| flow_violations and slacks | 0 violations, slack at least 0 ns | not measured | | | flow | pending, flow not built |
| threshold_margin (project) | at most 0.816 V, 10 samples | 0.617 to 0.671 | 0.622 to 0.676 | 0.608 to 0.664 | threshold | met on the schematic |
| settled_over_threshold (project) | at least 0.916 V, 10 samples | 1.154 to 1.180 | 1.237 to 1.266 | 1.122 to 1.149 | wake | met on the schematic |
| threshold_floor (project) | at least 0.5 V, 10 samples | 0.617 to 0.671 | 0.622 to 0.676 | 0.608 to 0.664 | threshold | met on the schematic |
| threshold_hysteresis (project) | at least 20 mV, 10 samples | 67 to 87 | 53 to 73 | 79 to 99 | threshold | met on the schematic |
| release_sweep (project) | 45 to 55 %, slow | | 45.96 | | release | met on the schematic |
| wake_time_mismatch (project) | at most 120 ns, 10 samples | 21.8 to 24.2 | 24.4 to 28.4 | 21.2 to 22.4 | wake | met on the schematic |

Every row that is not met, and every part that is not built yet, is listed with its reason in signoff/pending, which `signoff run` prints. Besides the model, the flow, the drawn core, the datasheet and the planted faults, the list holds three cases of the design review that have no bench yet: a 0.1 ps window of gate_en phase in which the first CLK cycle is short at slow (release_window), the swing of an off bank bit's inner nodes above the supply (bank_node_swing) and EN to the first CLK edge at the worst REFCLK phase (first_clk_worst_phase).

### 1.1 Crossings

The locked corners pair each resistor corner with the temperature that hides it, so the wake and threshold benches also run at three crossings. Two of them are judged in CI by signoff/crossing.toml, and `make crossing` runs all three with ten samples. The figures below come from `make crossing` (schematic). The nominal figures come from `signoff sim bench/crossing.toml wake threshold --samples 0`.

| Figure | ff, 1.62 V, 85 C, res and cap low | ff, 1.98 V, 85 C, res and cap high | ss, 1.62 V, -40 C, res and cap low |
|---|---|---|---|
| EN to READY, ten samples (ns) | 21.0 to 22.6 | 27.9 to 29.7 | 24.0 to 28.0 |
| Amplitude at READY, slow-growth wake, nominal (V) | 0.626 | 0.652 | 0.681 |
| Settled amplitude, ten samples (V) | 1.068 to 1.092 | 0.788 to 0.811 | 1.491 to 1.513 |
| Rising threshold, ten samples (V) | 0.583 to 0.639 | 0.587 to 0.642 | 0.640 to 0.693 |
| Hysteresis, ten samples (mV) | 69 to 89 | 79 to 99 | 53 to 73 |
| Tank common mode taken by the threshold bench (V) | 1.061 | 1.466 | 0.888 |
| Split of the 0.1 V margin (V) | 0.866 | 0.71 | 0.866 |

The high resistor crossing has the tank with the most loss, so its split is lower. Every crossing row is met.

### 1.2 Wake and release

The macro bench wakes the whole macro twice, with a sleep of 60 ns between, and reports the worse wake. The sequencer runs as its RTL through d_cosim, with bank code 7, TCOUNT 4 and REFCLK at 32 MHz. The figures below come from the same run as the table, on the schematic.

| Figure | tt | slow | fast |
|---|---|---|---|
| EN to READY (ns) | 23.0 | 26.4 | 21.6 |
| READY to the first CLK edge (ns) | 74.7 | 71.7 | 76.2 |
| EN to the first CLK edge (ns) | 111.4 | 111.8 | 111.4 |
| Energy from VDD, EN to the first CLK edge (pJ) | 1251 | 1006 | 1482 |
| Worst duty of the first eight CLK cycles (%) | 50.3 | 46.0 | 50.4 |

READY to the first CLK edge is set by the sequencer, which opens the gate two to three REFCLK periods after READY. EN to the first CLK edge has not been measured at the REFCLK phase that delays it most (first_clk_worst_phase). The narrowest first cycle at slow comes from the clock gate's driver, whose first pulse starts from fully settled nodes. The release bench sweeps the gate_en edge from a kit flip-flop over one CK period in 20 ps steps at slow, with the tank at 0.5 V differential, and gives 45.96 % as the worst first-eight-cycle duty over the 21 steps, with no runt.

### 1.3 Tuning

The tune bench wakes the macro once for each of the 16 bank codes and measures the frequency over 12 periods once the amplitude has settled. The fixed MIM is 18.4 x 18.4 um, so that code 7 stays nearest the band centre (2.44175 GHz) with the 6.0 mA tail. The figures are from the tune bench of the CI run, on the schematic.

| Figure | tt | slow | fast |
|---|---|---|---|
| Code nearest the band centre | 7 | 7 | 7 |
| Its frequency (GHz) | 2.4416 | 2.4425 | 2.4389 |
| Codes in band | 3 | 3 | 3 |
| Range, code 15 to code 0 (GHz) | 2.243 to 2.657 | 2.226 to 2.685 | 2.258 to 2.632 |
| Largest step (MHz) | 33.8 | 39.0 | 29.9 |

### 1.4 READY threshold

READY rises when the hold node of the peak detector exceeds vref, a tap of 14 like res_high_po units between the detector's switched supply and the replica output, vref = vrep + (vdd - vrep) / 7. The threshold is therefore a ratio of like resistors and does not follow the sheet resistance. The comparator's latch trips at a current ratio of 1.5, set by six unit fingers in each cross-coupled device against four in each diode, which gives about +/- 14 mV at its input (13.99 and -13.92 mV at tt, `signoff sim signoff/rantank.toml threshold --corner tt --samples 0`, schematic) and 53 to 99 mV of amplitude over the ten samples of every corner (same CI run as the table).

The threshold bench first wakes the oscillator at the same corner and takes the tank's running common mode from it. It then ramps a differential offset on TP and TN slowly both ways to find the comparator's static trip points, and holds the LO at a ladder of amplitudes to find the detector's output. Each trip point is mapped to an amplitude through that ladder. The figures are in the results table and in section 1.1, and the split of the 0.1 V margin is explained in section 3 of the rantank design review.

The wake bench also runs a slow-growth wake in the nominal run of every corner. A clamp across the tank, biased from a replica at the tank's common mode, is released so that the amplitude grows at about 1 mV/ns through the threshold, and its amplitude at READY is printed as amp_at_ready_v beside the free wake's. On the old detector it read 0.487 V at the low resistor crossing, below the 0.5 V floor, which shows that the row can fail (`signoff sim bench/crossing.toml wake --corner slow_rlow --samples 0`, schematic, before the detector changed).

### 1.5 Buffer

The duty, bufstart and bufloop benches run the whole analog part at code 7 with the gate held open. The figures below come from the same CI run as the table, on the schematic. The duty figure is the cycle farthest from 50 % among the cycles from 70 to 80 ns, once the loop has settled. The loop's phase margin is measured in transient with a series source inserted into a copy of the buffer between the averager and the integrator's input. Start-up is taken from EN to the last instant that the integrator output, averaged over 2 ns to remove the LO ripple, is more than 10 mV from its final value.

| Figure | tt | slow | fast |
|---|---|---|---|
| Duty, ten samples (%) | 48.69 to 51.73 | 46.43 to 53.93 | 49.39 to 51.22 |
| Phase margin (deg) | 85.8 | 82.9 | 85.7 |
| EN to bias within 10 mV (ns) | 37.3 | 32.3 | 28.0 |

### 1.6 Phase noise

ngspice has no periodic noise analysis, so the phase noise is an estimate. The noise bench settles the operating point with EN high in a transient with the tank damped, runs .noise there for the noise current across the tank (27.3 pA/sqrt(Hz) at tt), takes the tank capacitance (2.01 pF) from the slope of its susceptance and the amplitude from a transient (1.19 V), and computes L(1 MHz) = in^2 / (4 C^2 A^2 (2 pi 1 MHz)^2), which is Leeson's form with the tank's Q. It gives -120.8 dBc/Hz at tt (noise bench, tt, schematic, `signoff sim signoff/rantank.toml noise --corner tt`). Tail noise folded down from twice the LO and flicker noise carried up by the pair are not in it.

### 1.7 Power-down current

The powerdown bench wakes the macro once, holds EN low for 1.2 us with REFCLK running, and averages the last 1.1 us at fast (ff, 1.98 V, 85 C). The sequencer runs there as its Yosys netlist on the kit's cells, and IREF comes from a PMOS mirror on the bench's own supply. Each block's share is given below in nA (powerdown bench, fast, schematic, the same CI run as the table).

| EN cells | Bias | Core | Detector | Comparator | Buffer | Load replica | Clock gate | Sequencer and and2 | IREF pin | Total |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.35 | 0.26 | 48.6 | 0.15 | 1.41 | 6.37 | 5.49 | 0.85 | 6.49 | 1.01 | 70.9 |

## 2 Use

The project needs the tools of the machine it was written on: xschem, ngspice (with d_cosim and Icarus), Icarus Verilog, Yosys, Tcl, GNU make, the sky130A kit under `$PDK_ROOT`, and the sign-off command `signoff`, which judges every figure against the locked limits. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | builds the netlists, the spiral model and the sequencer's views, then runs the whole macro at tt and prints its figures |
| `make crossing` | runs the wake and threshold benches with ten samples at the three corner crossings, outside CI |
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

The whole of CI took 22.4 and 19.5 minutes on 8 cores in the last two runs on a fresh clone (`bash .ci/run`, 149 and 127 CPU-minutes): 1059 and 929 s for the benches of signoff/rantank.toml and 267 and 225 s for those of signoff/crossing.toml, within the 30 minutes that CI aims at. The table below gives what each bench cost in the first of them, each run on one core while the others ran beside it. The wake bench's nominal runs take longest, because they hold the slow-growth wake.

| Configuration | Bench | Runs | Time per run (s) | CPU (min) |
|---|---|---|---|---|
| rantank | tune | 3 | 197 to 207 | 10.1 |
| rantank | wake | 33 | 28 to 213 | 27.4 |
| rantank | threshold | 30 | 39 to 57 | 21.1 |
| rantank | macro | 3 | 223 to 324 | 13.6 |
| rantank | power | 1 | 159 | 2.6 |
| rantank | powerdown | 1 | 270 | 4.5 |
| rantank | release | 1 | 234 | 3.9 |
| rantank | duty | 30 | 31 to 44 | 17.5 |
| rantank | bufstart | 3 | 40 to 53 | 2.3 |
| rantank | bufloop | 3 | 211 to 343 | 12.9 |
| rantank | noise | 1 | 50 | 0.8 |
| rantank | seq | 1 | under 1 | 0 |
| rantank_crossing | wake | 22 | 29 to 190 | 17.1 |
| rantank_crossing | threshold | 22 | 40 to 50 | 15.9 |
