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

The table below gives every row of the locked limits and the project's own rows. Each figure is from the schematic (leaf cells simulated with junction areas and the estimated wire loads of the top cell), made by `signoff run signoff/rantank.toml`, and each can be rerun alone with `signoff sim signoff/rantank.toml BENCH --corner CORNER`. A row with mismatch samples gives the worst of its ten samples at that corner. No row is judged on an extracted layout or on the model yet, because neither exists.

| Row | Limit | tt | slow | fast | Bench | Status |
|---|---|---|---|---|---|---|
| freq_in_band | 2.400 to 2.4835 GHz | not measured | not measured | not measured | tune | pending, bench not written (wake gives 2.411 GHz at code 8, tt) |
| tune_step | at most 83.5 MHz | not measured | not measured | not measured | tune | pending, bench not written |
| wake_time | at most 120 ns | 18.0 | 20.3 | 18.3 | wake | met on the schematic |
| ready_amplitude | at least 0.5 V | 0.960 | 1.075 | 0.906 | wake | met on the schematic |
| ready_amplitude_mismatch | at least 0.5 V, 10 samples | 0.943 | 1.057 | 0.892 | wake | met on the schematic |
| settled_amplitude | at least 0.6 V | 0.973 | 1.069 | 0.928 | wake | met on the schematic |
| freq_at_ready (stretch) | at most 0.2 % | 0.066 | 0.043 | 0.100 | wake | met on the schematic |
| duty_cycle | 45 to 55 %, 10 samples | not measured | not measured | not measured | duty | pending, bench not written |
| active_current | at most 8 mA, tt | 6.34 | | | power | met on the schematic |
| powerdown_current | at most 2 uA, fast | | | 0.060 | powerdown | met on the schematic |
| main_typical | at most 120 ns, tt | 18.0 | | | macro | met on the schematic |
| main_corners | at most 120 ns | 18.0 | 20.3 | 18.0 | macro | met on the schematic |
| release_order | at least 0 ns | 80.0 | 78.0 | 79.9 | macro | met on the schematic |
| release_duty | 45 to 55 % | 50.3 | 46.1 | 50.4 | macro | met on the schematic |
| buffer_stability | at least 45 deg | not measured | not measured | not measured | bufloop | pending, bench not written |
| buffer_startup | at most 120 ns | not measured | not measured | not measured | bufstart | pending, bench not written |
| phase_noise (stretch) | at most -110 dBc/Hz, tt | not measured | | | noise | bench not written |
| model_agreement | at most 15 % | not measured | not measured | not measured | model | pending, model not built |
| cycled_ready_amplitude | at least 0.5 V | not measured | not measured | not measured | model | pending, model not built |
| logic_bench | 0 failures | 0 | | | seq | met (RTL in Icarus) |
| logic_reset | 0 unknown outputs | 0 | | | seq | met (RTL in Icarus) |
| flow_violations and slacks | 0 violations, slack at least 0 ns | not measured | | | flow | pending, flow not built |
| settled_over_threshold (project) | at least 0.75 V | 0.973 | 1.069 | 0.928 | wake | met on the schematic |
| wake_time_mismatch (project) | at most 120 ns, 10 samples | 19.2 | 22.0 | 20.2 | wake | met on the schematic |

Every row that is not met, and every part that is not built yet, is listed with its reason in signoff/pending, which `signoff run` prints.

### 1.1 Wake and release

The macro bench wakes the whole macro twice, with a sleep of 60 ns between, and reports the worse wake. The sequencer runs as its RTL through d_cosim, with bank code 7 (CLK at 2.438 GHz at tt in the power bench), TCOUNT 4 and REFCLK at 32 MHz. The figures below come from the same run as the table, on the schematic.

| Figure | tt | slow | fast |
|---|---|---|---|
| EN to READY (ns) | 18.0 | 20.3 | 18.0 |
| READY to the first CLK edge (ns) | 80.0 | 78.0 | 79.9 |
| EN to the first CLK edge (ns) | 111.6 | 112.0 | 111.3 |
| Energy from VDD, EN to the first CLK edge (pJ) | 1048 | 840 | 1251 |
| Worst duty of the first eight CLK cycles (%) | 50.3 | 46.1 | 50.4 |

READY to the first CLK edge is set by the sequencer, which opens the gate two to three REFCLK periods after READY. The narrowest first cycle at slow comes from the clock gate's driver, whose first pulse starts from fully settled nodes.

### 1.2 Power-down current

The powerdown bench wakes the macro once, holds EN low for 1.2 us with REFCLK running, and averages the last 1.1 us at fast (ff, 1.98 V, 85 C). The sequencer runs there as its Yosys netlist on the kit's cells, and IREF comes from a PMOS mirror on the bench's own supply. Each block's share is given below in nA.

| EN cells | Bias | Core | Detector | Comparator | Buffer | Load replica | Clock gate | Sequencer and and2 | IREF pin | Total |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.35 | 0.28 | 37.3 | 0.15 | 2.17 | 6.37 | 5.49 | 0.85 | 6.49 | 1.01 | 60.4 |

## 2 Use

The project needs the tools of the machine it was written on: xschem, ngspice (with d_cosim and Icarus), Icarus Verilog, Yosys, Tcl, GNU make, the sky130A kit under `$PDK_ROOT`, and the sign-off command `signoff`, which judges every figure against the locked limits. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | builds the netlists, the spiral model and the sequencer's views, then runs the whole macro at tt and prints its figures |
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
| bench/ | ngspice decks, the release measurement and the sequencer's Icarus testbench |
| tools/ | conversion of the sequencer's gate-level netlist to SPICE |
| signoff/ | the sign-off configuration, the locked limits copy and the pending list |
| tests/ | tests of the calculator and the release measurement, with their cases |
| doc/ | design review and failures |

One `signoff run` takes about 7 minutes on 8 cores (406 and 467 s for its benches in the last two CI runs). Each of the 33 wake runs took about 28 s, each of the three macro runs 220 to 300 s, the power run 146 s and the powerdown run 230 s, each on one core.
