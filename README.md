# rantank

rantank is a 2.4 GHz LC oscillator hard macro on SKY130 (sky130A, 1.8 V devices) for a duty-cycled receiver. It takes a wake request on EN and delivers a ready, full-amplitude local oscillator within 120 ns, then releases a glitch-free gated clock on CLK. IREF must sink a 100 uA reference current, with which every figure below was made; the release and window benches drive the buffer alone and use no reference, and section 1.8 names its one run at 20 uA. A complementary cross-coupled pair drives an off-core spiral of about 2 nH and a 4-bit MIM bank. A peak detector referenced to a matched replica raises READY through a comparator with hysteresis, at a threshold set by a ratio of like resistors. An AC-coupled inverter buffer squares one tank phase into CK, which runs through three inverters to a last stage whose hvt header the clock gate's latch opens, so CLK is gated in its last stage. A duty-cycle loop sets the buffer's input bias from the average of a copy of that last stage before the release and of CLK after it, and a small SystemVerilog sequencer clocked by the 32 MHz REFCLK opens the gate after READY, or raises TIMEOUT.

```
              IREF            CODE[3:0]
               |                  |
 EN --+----> [bias] --vtail--> [core: pair, tail, bank, kick] ===TP/TN=== [spiral ~2 nH]
      |         |  biasok            TP/TN
      |         +--------> [detector + replica] --vpk/vref--> [comparator] --+--> READY
      |                                                                      |
      |      [buffer on TP, duty loop, gated last stage] ---------------------> CLK (50 fF)
      |          | ck               ^ gate                                   |
      |      [clock gate: retime, latch] <-- gate_en     [load replica on TN]|
      +--[and2]-- REFCLK --> [sequencer] --------------+<---------------------+
                               ^ TCOUNT[3:0]           +-------------------------> TIMEOUT
```

## 1 Results

The table below gives every row of the locked limits and the project's own rows. Each figure is from the schematic (leaf cells simulated with junction areas and the estimated wire loads of the top cell), made by one `signoff run signoff/rantank.toml` on a fresh clone with an empty HOME (`bash .ci/run`, on the commit that put the unit-capacitor bank and the READY divider at 1/8 into the schematic), and each can be rerun alone with `signoff sim signoff/rantank.toml BENCH --corner CORNER`. A row with mismatch samples gives the range of its ten samples at that corner. The core is drawn and judged extracted by its own configuration (section 1.8), but the macro's benches still simulate the core's schematic, and no row is judged on the model yet.

| Row | Limit | tt | slow | fast | Bench | Status |
|---|---|---|---|---|---|---|
| freq_in_band | 2.400 to 2.4835 GHz | 2.4322 | 2.4293 | 2.4325 | tune | met on the schematic; fails at fast on the extracted core (drawn_core) |
| tune_step | at most 83.5 MHz | 32.8 | 37.7 | 29.6 | tune | met on the schematic |
| wake_time | at most 120 ns | 22.8 | 26.3 | 21.4 | wake | met on the schematic |
| ready_amplitude | at least 0.5 V | 0.611 | 0.622 | 0.596 | wake | met on the schematic, slow-growth wake |
| ready_amplitude_mismatch | at least 0.5 V, 10 samples | 1.126 to 1.154 | 1.227 to 1.253 | 1.073 to 1.102 | wake | met on the schematic |
| settled_amplitude | at least 0.6 V | 1.167 | 1.247 | 1.139 | wake | met on the schematic |
| freq_at_ready (stretch) | at most 0.2 % | 0.122 | 0.011 | 0.224 | wake | taken over the ten periods after READY; at the instant READY rises it fails at tt as well as at fast (freq_at_ready_fast); gates nothing |
| duty_cycle | 45 to 55 %, 10 samples, every cycle from the release | 48.61 to 52.56 | 48.86 to 53.10 | 48.76 to 52.85 | duty | met on the schematic |
| active_current | at most 8 mA, tt | 7.35 | | | power | met on the schematic |
| powerdown_current | at most 2 uA, fast | | | 0.064 | powerdown | met on the schematic |
| main_typical | at most 120 ns, tt | 22.8 | | | macro | met on the schematic |
| main_corners | at most 120 ns | 22.8 | 26.3 | 21.3 | macro | met on the schematic |
| release_order | at least 0 ns | 75.7 | 72.6 | 77.4 | macro | met on the schematic |
| release_duty | 45 to 55 % | 51.2 | 51.8 | 51.9 | macro | met on the schematic, a wake after an 8 ns sleep included |
| buffer_stability | at least 45 deg | 86.9 | 84.4 | 87.8 | bufloop | met on the schematic |
| buffer_startup | at most 120 ns | 68.0 | 42.3 | 16.1 | bufstart | met on the schematic |
| phase_noise (stretch) | at most -110 dBc/Hz, tt | -120.9 | | | noise | met on the schematic, an estimate from .noise |
| model_agreement | at most 15 % | not measured | not measured | not measured | model | pending, model not built |
| cycled_ready_amplitude | at least 0.5 V | not measured | not measured | not measured | model | pending, model not built |
| logic_bench | 0 failures | 0 | | | seq | met (RTL in Icarus) |
| logic_reset | 0 unknown outputs | 0 | | | seq | met (RTL in Icarus) |
| flow_violations and slacks | 0 violations, slack at least 0 ns | not measured | | | flow | pending, flow not built |
| threshold_margin (project) | at most 0.816 V, 10 samples | 0.561 to 0.605 | 0.561 to 0.606 | 0.555 to 0.600 | threshold | met on the schematic |
| settled_over_threshold (project) | at least 0.916 V, 10 samples | 1.149 to 1.175 | 1.229 to 1.257 | 1.121 to 1.147 | wake | met on the schematic |
| threshold_floor (project) | at least 0.5 V, 10 samples | 0.561 to 0.605 | 0.561 to 0.606 | 0.555 to 0.600 | threshold | met on the schematic |
| threshold_hysteresis (project) | at least 20 mV, 10 samples | 64 to 93 | 50 to 78 | 76 to 105 | threshold | met on the schematic |
| release_sweep (project) | 45 to 55 %, slow | | 51.81 | | release | met on the schematic |
| release_window (project) | 45 to 55 %, slow | | 51.87 | | window | met on the schematic |
| bank_node_swing (project) | at most 1.98 V | 1.754 | 1.572 | 1.948 | wake | met on the schematic |
| bank_node_junction (project) | at most 0.1 V over VDD | -0.046 | -0.048 | -0.032 | wake | met on the schematic |
| wake_time_mismatch (project) | at most 120 ns, 10 samples | 21.5 to 24.2 | 24.1 to 28.4 | 20.7 to 22.1 | wake | met on the schematic |
| placed_phase (project) | at most 100 ps | 34.2 | 33.9 | 34.7 | placed | met on the schematic |

Every row that is not met, and every part that is not built yet, is listed with its reason in signoff/pending, which `make test` prints in full before the sign-off runs; `signoff run` prints only the rows whose keys name one of its checks. Besides the model, the flow, the datasheet and the planted faults, the list holds the stretch row freq_at_ready, the retiming's margin against CK's duty at slow (release_ck_duty_high), CLK's cut last pulse (clk_last_pulse), and the drawn core, whose extraction is not yet in the macro's benches and on which freq_in_band fails at fast. The mismatch samples draw device by device in netlist order, so every instance added to the core or the detector gives the devices after it other draws (rantank design failures, section 1.36). Since the unit-capacitor bank and the divider at 1/8 went in, the duty bench's ten samples read 48.61 to 53.10 % over the three corners, where they read 50.68 to 53.59 % before on the same clock path.

### 1.1 Crossings

The locked corners pair each resistor corner with the temperature that hides it, so every block's shortest bench also runs at three crossings. Two of them are judged in CI by signoff/crossing.toml, on the wake and threshold rows, and `make crossing` runs the wake, threshold, duty, bufstart, release and window benches at all three. The figures below are from the schematic. The wake and threshold figures come from `signoff sim bench/crossing.toml wake threshold --samples 10`, the wake and threshold part of `make crossing`, with ten samples where a row has them and the nominal figures from the nominal run of the same command, on the unit-capacitor bank and the divider at 1/8 (section 1.4). The duty figures come from `signoff sim bench/crossing.toml duty --samples 10`, and the bufstart, release and window figures from `signoff sim bench/crossing.toml bufstart release window --samples 0`, all on the gated last stage of the clock path, with the duty bench opening the gate 85 ns after EN and judging every cycle from the first, and the release and window decks of section 4.

| Figure | ff, 1.62 V, 85 C, res and cap low | ff, 1.98 V, 85 C, res and cap high | ss, 1.62 V, -40 C, res and cap low |
|---|---|---|---|
| EN to READY, ten samples (ns) | 20.68 to 22.36 | 24.73 to 27.79 | 23.72 to 28.06 |
| Amplitude at READY, slow-growth wake, nominal (V) | 0.576 | 0.597 | 0.626 |
| Settled amplitude, ten samples (V) | 1.066 to 1.091 | 0.778 to 0.800 | 1.489 to 1.510 |
| Peak of an off bank bit's inner node, nominal (V) | 1.588 | 1.847 | 1.641 |
| Rising threshold, ten samples (V) | 0.532 to 0.577 | 0.537 to 0.581 | 0.576 to 0.623 |
| Hysteresis, ten samples (mV) | 66 to 95 | 76 to 106 | 49 to 78 |
| Tank common mode taken by the threshold bench (V) | 1.061 | 1.468 | 0.888 |
| Split of the 0.1 V margin (V) | 0.866 | 0.71 | 0.866 |
| Duty cycle, every cycle from the release, ten samples (%) | 49.17 to 52.34 | 49.01 to 51.80 | 51.27 to 54.18 |
| EN to buffer bias within 10 mV, nominal (ns) | 15.1 | 18.2 | 32.1 |
| Worst first-eight-cycle duty over the gate_en sweep, nominal (%) | 50.91 | 49.47 | 52.25 |
| Worst first-eight-cycle duty at the bisected gate_en phase, nominal (%) | 50.90 | 49.47 | 52.29 |

The duty, buffer start-up and release figures of this table were rerun at the crossings after the last stage became the gate; on the clock gate before it they read 50.15 to 52.46 % (duty, judged from 70 to 80 ns with the gate open from EN), 17.7 to 33.9 ns and 45.95 to 50.94 %. At the cold crossing the duty's widest sample reads 54.18 %, 0.82 % inside the row. The duty and buffer start-up crossings were run on the single-plate bank, before the unit capacitors lowered the frequency by 0.2 %, and have not been rerun since; the release and window benches drive the buffer from a source and hold no bank. The high resistor crossing has the tank with the most loss, so its split is lower. At ss, 1.62 V, -40 C with the low resistor corner the off bank bit's inner node, which follows its tank node, peaks 21 mV above the 1.62 V supply, within the 0.1 V that the junction row allows. The duty, buffer start-up and release figures are met at all three crossings. Before the OTA tails were doubled, the duty loop fell into a limit cycle of about 7 ns at the cold crossing when the release bench drove it with 0.25 V on each tank node, and that bench gave no figure there (rantank design failures, section 1.25).

### 1.2 Wake and release

The macro bench wakes the whole macro from power-down for 106 ns, puts it to sleep for 8 ns and wakes it again for 117 ns, so the second wake starts with the tank, the bias and the buffer's timers far from their power-down levels. Both wakes give the worse-wake figures of the table. The placed bench wakes the macro twice for 40 ns, each followed by an 8 ns sleep, halts in the second sleep, measures READY of the second wake and moves REFCLK so that a gated REFCLK rise lands 35 ps before READY of the third wake. READY then just misses that rise, which delays the clock release most, and the post script fails unless READY comes at most 100 ps after it (row placed_phase). The sequencer runs as its RTL through d_cosim, with bank code 7, TCOUNT 4 and REFCLK at 32 MHz. The figures below come from the same run as the table, on the schematic.

| Figure | tt | slow | fast |
|---|---|---|---|
| EN to READY (ns) | 22.8 | 26.3 | 21.3 |
| READY to the first CLK edge (ns) | 75.7 | 72.6 | 77.4 |
| EN to the first CLK edge, later wake (ns) | 109.5 | 110.1 | 109.7 |
| EN to the first CLK edge, READY 34 ps after a REFCLK rise (ns) | 117.7 | 121.2 | 116.7 |
| Energy from VDD, EN to the first CLK edge, larger wake (pJ) | 1268 | 1016 | 1512 |
| Worst duty of the first eight CLK cycles (%) | 51.2 | 51.8 | 51.9 |

READY to the first CLK edge is set by the sequencer, which opens the gate two to three REFCLK periods after READY, and by the clock gate's four retiming flip-flops, so the REFCLK phase moves EN to the first CLK edge by one period. No limit of the specification applies to EN to the first CLK edge, and at the slowest phase it exceeds 120 ns at slow by 1.2 ns. On a scratch copy of the slow run without the NMOS that clears the buffer's precharge timer in power-down, the wake after the 8 ns sleep released CLK at 11.8, 16.6 and 19.5 % and release_duty read 11.82 % (rantank design failures, section 1.31). The release bench sweeps the gate_en edge from a kit flip-flop over one CK period in 20 ps steps at slow, with the tank at 0.5 V differential, and the window bench, on the same circuit, bisects the gate_en delay to 10 fs between 0 and one CK period, to the phase where the first CLK edge moves by one CK period. Since the latch opens the header of the last stage, the sweep's worst first-eight-cycle duty is 51.81 % and the bisected phase gives 51.87 % (release and window benches, slow, schematic, CI run of the table). The window bench fails on the clock gate before that change: with its buffer and clock gate schematics put back in a scratch copy it bisects to a first cycle of 31.52 % with a runt, against the row's 45 % (`signoff sim signoff/rantank.toml window --corner slow --samples 0`, schematic). With CK held near 54.8 % at slow the first retiming flip-flop takes gate_en only after about seven CK cycles, so the retiming has 4 to 6 % of CK duty in hand (rantank design failures, section 1.33, listed as release_ck_duty_high).

### 1.3 Tuning

The tune bench wakes the macro once for each of the 16 bank codes and measures the frequency over 12 periods once the amplitude has settled. The bank is built of 7.6 x 7.6 um unit MIMs (1, 2, 4 and 8 units a bit on each side) and the fixed capacitor of two 13.0 x 13.0 um halves with their plates crossed, so that the drawn core can place them on a common centroid; code 7 stays nearest the band centre (2.44175 GHz) with the 6.0 mA tail. The units' edges lowered every code's frequency by about 0.2 % against the single-plate bank, which the fixed capacitor has not been trimmed for, since the drawn core's wiring will move the band again. The figures are from the tune bench of the CI run, on the schematic.

| Figure | tt | slow | fast |
|---|---|---|---|
| Code nearest the band centre | 7 | 7 | 7 |
| Its frequency (GHz) | 2.4322 | 2.4293 | 2.4325 |
| Codes in band | 3 | 2 | 4 |
| Range, code 15 to code 0 (GHz) | 2.232 to 2.645 | 2.209 to 2.672 | 2.253 to 2.621 |
| Largest step (MHz) | 32.8 | 37.7 | 29.6 |

### 1.4 READY threshold

READY rises when the hold node of the peak detector exceeds vref, a tap of 16 like res_high_po units between the detector's switched supply and the replica output, vref = vrep + (vdd - vrep) / 8. The ratio was 1/7 until the unit-capacitor bank went in; 1/8 lowers the rising threshold by 53 mV at both hot crossings and leaves 79 mV between the highest of ten samples and the 0.66 V row at the high-resistor crossing (rantank design failures, section 1.36). The threshold is therefore a ratio of like resistors and does not follow the sheet resistance. The comparator's latch trips at a current ratio of 1.5, set by six unit fingers in each cross-coupled device against four in each diode, which gives about +/- 14 mV at its input (13.89 and -13.79 mV at tt, `signoff sim signoff/rantank.toml threshold --corner tt --samples 0`, schematic) and 50 to 105 mV of amplitude over the ten samples of every corner (same CI run as the table).

The threshold bench first wakes the oscillator at the same corner and takes the tank's running common mode from it. It then ramps a differential offset on TP and TN slowly both ways to find the comparator's static trip points, and holds the LO at a ladder of amplitudes to find the detector's output. Each trip point is mapped to an amplitude through that ladder. The figures are in the results table and in section 1.1, and the split of the 0.1 V margin is explained in section 3 of the rantank design review.

The wake bench also runs a slow-growth wake in the nominal run of every corner. A clamp across the tank, biased from a replica at the tank's common mode, is released so that the amplitude grows at about 1 mV/ns through the threshold, and its amplitude at READY is printed as amp_at_ready_v beside the free wake's. On the old detector it read 0.487 V at the low resistor crossing, below the 0.5 V floor, which shows that the row can fail (`signoff sim bench/crossing.toml wake --corner slow_rlow --samples 0`, schematic, before the detector changed).

### 1.5 Buffer and clock path

CK from the buffer runs through three inverters that switch whenever EN is high, and the last stage drives CLK into 50 fF through a 20 um PMOS behind a 60 um hvt header. The clock gate's latch opens the header through one inverter while the last stage's input is high, so the first CLK pulse comes from stages already in their periodic state, and a small NMOS holds CLK low while the gate is closed. Before the release the duty loop averages a copy of the last stage on the same input into 60 fF, and CLK once the gate is open, so only one stage lies outside the loop before the release. The duty bench holds the gate closed, opens it 85 ns after EN, the earliest that the sequencer opens it, and judges every CLK cycle from the first to 105 ns after EN. The bufstart and bufloop benches run the whole analog part at code 7 with the gate held open. The loop's phase margin is taken in transient from four tones injected at once through a series source in a copy of the buffer between the averager and the integrator's input. Start-up is taken from EN to the last instant that the integrator output, averaged over 2 ns to remove the LO ripple, is more than 10 mV from its final value. The figures below come from the same CI run as the table, on the schematic.

| Figure | tt | slow | fast |
|---|---|---|---|
| Duty from the first released cycle, ten samples (%) | 48.61 to 52.56 | 48.86 to 53.10 | 48.76 to 52.85 |
| Phase margin (deg) | 86.9 | 84.4 | 87.8 |
| EN to bias within 10 mV (ns) | 68.0 | 42.3 | 16.1 |

On the clock gate that drove CLK through a NAND and three inverters, with a four-stage replica outside the loop, the same duty bench gave 41.26 to 55.91 % at slow (rantank design failures, section 1.34).

### 1.6 Phase noise

ngspice has no periodic noise analysis, so the phase noise is an estimate. The noise bench settles the operating point with EN high in a transient with the tank damped and 1 kohm across each stage of the duty loop, runs .noise without those resistors for the noise current across the tank (27.3 pA/sqrt(Hz) at tt), takes the tank capacitance (2.01 pF) from the slope of its susceptance and the amplitude from a transient (1.19 V), and computes L(1 MHz) = in^2 / (4 C^2 A^2 (2 pi 1 MHz)^2), which is Leeson's form with the tank's Q. It gives -120.84 dBc/Hz at tt (noise bench, tt, schematic, same CI run as the table), and the bench fails if .noise falls back to a transient operating point (rantank design failures, section 1.28). Tail noise folded down from twice the LO and flicker noise carried up by the pair are not in it.

### 1.7 Power-down current

The powerdown bench wakes the macro once, holds EN low for 1.2 us with REFCLK running, and averages the last 1.1 us at fast (ff, 1.98 V, 85 C). The sequencer runs there as its Yosys netlist on the kit's cells, and IREF comes from a PMOS mirror on the bench's own supply. Each block's share is given below in nA (powerdown bench, fast, schematic, the same CI run as the table).

| EN cells | Bias | Core | Detector | Comparator | Buffer | Load replica | Clock gate | Sequencer and and2 | IREF pin | Total |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.35 | 0.26 | 40.2 | 0.15 | 1.40 | 7.40 | 5.49 | 0.70 | 6.81 | 1.01 | 63.7 |

### 1.8 Drawn core

layout/rantank_core.tcl draws the core in Magic from the kit's own device generators and writes build/gds/rantank_core.gds, which `make build` makes and which is never committed. Each pair is split into two units placed A B B A on one row about the tank's axis, with a shorted dummy at each end, and the tail is split into two 300/0.5 halves either side of the axis. The fixed capacitor's two halves are stacked on the axis with crossed plates. Each side's bank is a 4 x 4 common-centroid block of unit capacitors (bit 3 on the edges, bit 2 in the corners, bit 1 and bit 0 on the inner diagonals, with one shorted dummy beside bit 0) inside a ring of shorted dummy units, and the TN bank mirrors the TP bank about the axis. TP and TN run on 4 um metal5 trunks 4 um either side of the axis over the same span. Every kit device has its own guard ring, and the kit inverters sit between tap cells.

Not drawn as the plan asks: the pairs are interleaved by unit, not by finger or as a cross-quad; bit 0 lies half a unit pitch off the bank's centroid; in each routing channel the TP track lies above the TN track, so only the totals of the two nets balance; the bank's switches, pull-downs, bias PMOS and inverters are one row per kind, not mirrored about the axis. The spiral and its pads are outside the block.

signoff/rantank_core.toml judges the core alone (kind analog, the locked core_amplitude row). The core bench drives the extracted core with the spiral model and its feed wires, a 6.0 mA tail from a 100 uA diode, bias-good at 2 ns and code 7. The figures below come from `signoff run signoff/rantank_core.toml` in the last CI run of section 4, at least 0.6 V being the row.

| Figure | tt | slow | fast |
|---|---|---|---|
| Settled amplitude, extracted core alone (V) | 1.155 | 1.271 | 1.110 |

With the bench's reference at 20 uA in place of 100 uA, so that the tail carries 1.2 mA, the same bench reads 0.326 V at slow and the row fails (scratch copy of the core bench, `signoff sim signoff/rantank_core.toml core --corner slow`, extracted).

Magic's and KLayout's DRC, LVS and the C-only extraction pass. The extracted wiring adds 474 fF to TP and 474 fF to TN to ground and 112 fF between them, and the block is 49,796 um² (the extraction of `signoff run signoff/rantank_core.toml`). A scratch run of the macro's benches with the extracted core put code 7 at 2.264 GHz and code 0 at 2.409 GHz at tt, and the settled amplitude at 1.107 V against 1.167 V (tune and wake benches, tt, with a layout key for the core added to a copy of signoff/rantank.toml), so the band must be re-centred and the wiring trimmed before the macro's rows can be judged on the drawn core; that is listed as drawn_core. On the extracted core no bank code reaches 2.400 GHz at fast (ff, 1.98 V, 85 C), so freq_in_band fails there: code 0, the highest frequency the bank gives, reads 2.389 GHz (`signoff sim` of the tune bench at fast on such a copy of signoff/rantank.toml, extracted core). The layout is shown below (doc/rantank_core_layout.png, made by `make layout-png` from the GDS).

![rantank_core layout](doc/rantank_core_layout.png)

## 2 Use

The project needs the tools of the machine it was written on: xschem, ngspice (with d_cosim and Icarus), Icarus Verilog, Yosys, Magic, Netgen, KLayout (and its Python module for the layout picture), Tcl, GNU make, the sky130A kit under `$PDK_ROOT`, and the sign-off command `signoff`, which judges every figure against the locked limits. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | builds the netlists, the spiral model and the sequencer's views, then runs the macro and placed benches at tt and prints their figures |
| `make layout-png` | draws doc/rantank_core_layout.png from the core's GDS |
| `make crossing` | runs the wake, threshold, duty, bufstart, release and window benches at the three corner crossings, with ten samples where a row has them, outside CI |
| `make test` | builds everything, runs the project's own tests, prints signoff/pending and runs `signoff run` on every configuration in signoff/ (signoff/rantank.toml, signoff/crossing.toml and signoff/rantank_core.toml) |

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
| layout/ | the Magic script that draws the core |
| tools/ | conversion of the sequencer's gate-level netlist to SPICE, and the layout picture's generator |
| signoff/ | the sign-off configurations of the macro, of two corner crossings and of the drawn core, the locked limits copies and the pending list |
| tests/ | tests of the calculator and of every measurement script, with their cases |
| doc/ | design review, failures and the layout picture |

## 4 Cost of CI

`/usr/bin/time -v bash .ci/run` on a clean clone of the commit that made the benches cheaper, with an empty HOME, on 8 cores, exited 0 in 14.9 minutes and cost 97.0 CPU-minutes (5773.7 s user, 47.5 s system), within the 120 CPU-minutes allowed for the schematic benches. Its longest run was the release sweep at slow, 186 s, within the 6 minutes a run may take. On two cores the same work would take about 50 minutes. The earlier runs of the same command cost 169.7 CPU-minutes (28.5 minutes), then 128.5 (24.2 minutes) without the placed bench and 175.7 (28.2 minutes) with it, on a machine that ran every bench about 30 % slower than the run before on the same circuit; a run that much slower than this one would cost about 126 CPU-minutes, and its longest run would take about 240 s. Two later runs, on the commits that put in the unit-capacitor bank and then the drawn core's configuration, cost 98.6 CPU-minutes in 15.4 minutes (with other runs on the machine beside it) and 90.9 CPU-minutes in 13.9 minutes (5412.2 s user, 42.6 s system), with the core's three runs at 14 to 15 s each; the run after that, on the commit that only recorded the extracted core's scratch figures, cost 87.3 CPU-minutes in 13.5 minutes, with its longest run 174 s. The table gives each bench's runs, the time of each run on one core while the others ran beside it, taken from the times of its files, and the CPU-minutes of this run and of the second earlier run.

| Configuration | Bench | Runs | Time per run (s) | CPU, this run (min) | CPU, earlier run (min) |
|---|---|---|---|---|---|
| rantank | tune | 3 | 125 to 127 | 6.3 | 9.7 |
| rantank | wake | 33 | 17 to 119 | 15.2 | 32.5 |
| rantank | threshold | 30 | 23 to 36 | 13.4 | 19.2 |
| rantank | macro | 3 | 85 to 100 | 4.6 | 14.5 |
| rantank | placed | 3 | 79 to 89 | 4.2 | 12.6 |
| rantank | power | 1 | 66 | 1.1 | 4.9 |
| rantank | powerdown | 1 | 169 | 2.8 | 7.6 |
| rantank | release | 1 | 186 | 3.1 | 5.7 (with the bisection) |
| rantank | window | 1 | 158 | 2.6 | in release |
| rantank | duty | 30 | 33 to 40 | 17.9 | 25.8 |
| rantank | bufstart | 3 | 40 to 48 | 2.2 | 2.7 |
| rantank | bufloop | 3 | 103 to 111 | 5.4 | 9.5 |
| rantank | noise | 1 | 49 | 0.8 | 0.9 |
| rantank | seq | 1 | 1 | 0 | 0 |
| rantank_crossing | wake | 22 | 15 to 140 | 9.1 | 16.5 |
| rantank_crossing | threshold | 22 | 20 to 23 | 8.0 | 12.0 |
| | all benches | 159 | | 96.9 | 175.7 (whole run) |

Five changes made the benches cheaper, each measured on one bench against its own figures before it was taken (rantank design failures, section 1.35). The slow-growth wake stops once READY has risen, since nothing after READY is measured. The wake bench's mismatch runs, which feed only the amplitude and bank-node rows, end their free wake at 60 ns instead of 80 ns. The threshold, power, powerdown, release and window decks solve with KLU. The tune, macro, placed, power, powerdown, release, window and bufloop decks take ngspice's default charge tolerance of 1e-14 C in place of the configuration's 1e-16 C; the wake, duty, bufstart and threshold decks keep 1e-16 C, because there it moved a figure by more than its row needs or gained no time. The release bench's bisection is now the window bench, on the same circuit file. No row, corner, sample count or limit changed. The table gives each changed bench's figures before and after, at tt and slow, from `signoff sim signoff/rantank.toml BENCH --corner CORNER --samples 0` (or `--samples 10` for a mismatch range) on the schematic, before on the commit before the change and after on the commit of this run; power is judged at tt, powerdown at fast and release and window at slow only.

| Bench and figure | Before, tt | After, tt | Before, slow | After, slow | Difference against what the row needs |
|---|---|---|---|---|---|
| wake, amp_at_ready_v, slow-growth wake | 0.66482 | 0.66482 | 0.677709 | 0.677709 | none; the run is the same up to READY |
| wake, least amp_settled_v of ten samples | 1.15438 | 1.15447 | 1.23705 | 1.23829 | 1.2 mV at most, against 0.2 V of room |
| wake, highest bank_node_peak_v of ten samples | 1.7561 | 1.7582 | 1.5761 | 1.5772 | 2.1 mV higher at most, the safe side; 28 mV of room at fast |
| threshold, v_rise_v (KLU) | 0.651110 | 0.651119 | 0.65552 | 0.65553 | 0.01 mV, against 1 mV |
| threshold, hysteresis_v (KLU) | 0.076536 | 0.076549 | 0.062401 | 0.062301 | 0.1 mV, against a few mV |
| tune, f_best_ghz | 2.43807 | 2.43678 | 2.4394 | 2.4378 | 1.3 to 1.6 MHz lower, against 34 MHz of room at fast |
| tune, step_max_mhz | 32.87 | 32.46 | 37.93 | 37.96 | 0.4 MHz, against 45 MHz of room |
| bufloop, phase_margin_deg | 86.28 | 86.85 | 84.89 | 84.28 | 0.6 deg, against 2 deg |
| macro, t_ready_ns | 23.001 | 23.002 | 26.408 | 26.407 | 0.001 ns |
| macro, release_lag_ns | 75.70 | 75.81 | 72.546 | 72.632 | 0.1 ns, against 72 ns of room |
| macro, release_duty_pct | 51.217 | 51.205 | 51.785 | 51.791 | 0.012 %, against 0.1 % |
| placed, ready_after_refclk_ps | 33.586 | 34.062 | 34.128 | 34.299 | 0.5 ps, against 66 ps of room |
| placed, t_clk_worst_ns | 118.18 | 117.90 | 121.49 | 121.60 | 0.3 ns, no limit |
| power, idd_active_ma | 7.34886 | 7.34859 | | | 0.0003 mA, against 0.65 mA of room |
| powerdown, idd_pd_ua (fast) | 0.063393 | 0.063707 | | | 0.3 nA, against 1.9 uA of room |
| release, duty_worst_pct | | | 51.8725 | 51.8057 | 0.07 % lower, against 0.1 % |
| release bisection, then window, window_duty_pct | | | 51.9127 | 51.8655 | a metastable bound, no fixed figure |

The figures of the changed benches in the results table are those after. The duty bench was run with the default charge tolerance too and took about a fifth less time, but its widest sample at slow then read 0.10 % low against a run with reltol at 1e-4, toward passing, so it keeps 1e-16 C.

### 4.1 First round

The cheaper benches of the first round were checked against their old figures on the same circuit before the clock path changed, as the table below gives (`signoff sim signoff/rantank.toml BENCH --corner CORNER --samples 0`, schematic). A 10 ps maximum step was taken where it moved no figure by more than a small share of its row's room. The duty and macro benches changed their conditions on purpose (the gate opened as the sequencer opens it, and 8 ns sleeps), so their old figures do not compare.

| Bench and figure | Old tt | New tt | Old slow | New slow | Row needs |
|---|---|---|---|---|---|
| tune, f_best_ghz (10 ps step) | 2.4402 | 2.4379 | 2.4414 | 2.4389 | 2 to 3 MHz against 38 MHz of room |
| tune, step_max_mhz | 32.7 | 32.58 | 38.0 | 38.3 | 45 MHz of room |
| wake, t_ready_ns (10 ps step) | 23.0 | 23.009 | 26.4 | 26.385 | 94 ns of room |
| wake, amp_settled_v | 1.173 | 1.1723 | 1.257 | 1.2563 | 0.24 V of room |
| wake, f_error_at_ready_pct (stretch) | 0.125 | 0.126 | 0.017 | 0.021 | a few thousandths of a % |
| threshold, v_rise_v | 0.651156 | 0.650997 | 0.655557 | 0.655518 | 1 mV |
| threshold, hysteresis_v | 0.076611 | 0.076580 | 0.062222 | 0.062288 | a few mV |
| bufloop, phase_margin_deg | 87.60 | 87.38 | 84.80 | 85.03 | 2 deg |
| macro, release_duty_pct (KLU, split) | 51.214 | 51.217 | 46.752 | 46.749 | 0.1 % |
| release, duty_worst_pct (10 ps step) | | | 46.73 | 46.733 | 0.1 % |
| release, window_duty_pct | | | 38.13 | 39.92 | a metastable bound, no fixed figure |
| power, idd_active_ma (10 ps step) | 7.86 | 7.8645 | | | 0.01 mA |
| bufstart, settle_ns (10 ps step) | 64.1 | 64.154 | | | 1 ns |
| noise, pn_1mhz_dbc | -120.8 (before section 1.26) | -120.81 | | | 0.1 dB |

The frequency at 10 ps is 0.1 % lower, which is a numerical error of the step and within the band's room.
