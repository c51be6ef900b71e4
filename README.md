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

The table below gives every row of the locked limits and the project's own rows. Each figure is from the schematic (leaf cells simulated with junction areas and estimated wire loads), made by `signoff sim signoff/rantank.toml BENCH --corner CORNER` on the listed bench, and is the worst over the mismatch samples where the row has them. No row is judged on an extracted layout or on the model yet.

| Row | Limit | tt | slow | fast | Bench | Status |
|---|---|---|---|---|---|---|
| freq_in_band | 2.400 to 2.4835 GHz | not measured | not measured | not measured | tune | pending, bench not written (wake gives 2.398 GHz at code 8, tt) |
| tune_step | at most 83.5 MHz | not measured | not measured | not measured | tune | pending, bench not written |
| wake_time | at most 120 ns | 17.6 | 19.3 | 18.1 | wake | met on the schematic |
| ready_amplitude | at least 0.5 V | 0.999 | 1.123 | 0.946 | wake | met on the schematic |
| ready_amplitude_mismatch | at least 0.5 V, 10 samples | 0.984 | 1.103 | 0.935 | wake | met on the schematic |
| settled_amplitude | at least 0.6 V | 1.011 | 1.119 | 0.967 | wake | met on the schematic |
| freq_at_ready (stretch) | at most 0.2 % | 0.061 | 0.039 | 0.089 | wake | met on the schematic |
| duty_cycle | 45 to 55 %, 10 samples | not measured | not measured | not measured | duty | pending, bench not written |
| active_current | at most 8 mA, tt | not measured | | | power | pending |
| powerdown_current | at most 2 uA, fast | | | not measured | powerdown | pending |
| main_typical | at most 120 ns, tt | not measured | | | macro | pending |
| main_corners | at most 120 ns | not measured | not measured | not measured | macro | pending |
| release_order | at least 0 ns | not measured | not measured | not measured | macro | pending |
| release_duty | 45 to 55 % | not measured | not measured | not measured | macro | pending |
| buffer_stability | at least 45 deg | not measured | not measured | not measured | bufloop | pending, bench not written |
| buffer_startup | at most 120 ns | not measured | not measured | not measured | bufstart | pending, bench not written |
| phase_noise (stretch) | at most -110 dBc/Hz, tt | not measured | | | noise | pending, bench not written |
| model_agreement | at most 15 % | not measured | not measured | not measured | model | pending, model not built |
| cycled_ready_amplitude | at least 0.5 V | not measured | not measured | not measured | model | pending, model not built |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | not measured | | | seq | pending |
| flow_violations and slacks | 0 violations, slack at least 0 ns | not measured | | | flow | pending, flow not built |
| settled_over_threshold (project) | at least 0.75 V | 1.011 | 1.119 | 0.967 | wake | met on the schematic |
| wake_time_mismatch (project) | at most 120 ns, 10 samples | 17.8 | 19.9 | 18.6 | wake | met on the schematic |

Every row that is not met, and every part that is not built yet, is listed with its reason in signoff/pending, which `signoff run` prints.

## 2 Use

The project needs the tools of the machine it was written on: xschem, ngspice (with d_cosim and Icarus), Icarus Verilog, Yosys, Tcl, GNU make, the sky130A kit under `$PDK_ROOT`, and the sign-off command `signoff`, which judges every figure against the locked limits. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | builds the netlists and the spiral model, then runs the wake bench at tt and prints its figures |
| `make test` | builds everything, runs the calculator's tests and `signoff run` on every configuration in signoff/ |

The inductor calculator is called as `tclsh inductor/spiral.tcl -turns N -width UM -spacing UM -inner UM [-out FILE]` or `tclsh inductor/spiral.tcl -tank-freq HZ -tank-cap F`, and prints one `name = value` line per figure.

## 3 Files

The views are kept one folder each, as listed below.

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, the sources of the analog blocks |
| inductor/ | the spiral calculator |
| bench/ | ngspice decks |
| signoff/ | the sign-off configuration, the locked limits copy and the pending list |
| tests/ | the calculator's tests |
| doc/ | design review and failures |
