* ----------------------------------------------------------------------------
* rantank.spice                                 rantank top cell above leaves
* ----------------------------------------------------------------------------
* The sequencer is not included here. A bench includes one view of rantank_seq:
* netlist/rantank_seq_cosim.spice (RTL through d_cosim) or the gate-level
* netlist build/rantank_seq_gates.spice, both with the same ports.

* ----------------------------------------------------------------- analog part
* Each block has a supply port of its own, so the power-down bench can split
* the current by block. The top cell joins them into VDD.
.subckt rantank_analog en iref code3 code2 code1 code0 gate_en ready clk eni
+ vdd_en vdd_bias vdd_core vdd_det vdd_cmp vdd_buf vdd_load vdd_gate vss

* enable through kit cells
XE1     en      vss vss vdd_en vdd_en enb  sky130_fd_sc_hd__inv_2
XE2     enb     vss vss vdd_en vdd_en eni  sky130_fd_sc_hd__inv_4

* blocks
Xbias   eni enb iref vtail vbdet vbcmp biasok vdd_bias vss          rantank_bias
Xcore   tp tn vtailc biasok code3 code2 code1 code0 vdd_core vss    rantank_core
Xdet    tp tn biasok vbdet vpk vref vdd_det vss                     rantank_detector
Xcmp    vpk vref biasok vbcmp ready vdd_cmp vss                     rantank_comparator
Xbuf    tp eni enb ck clk gate vdd_buf vss                          rantank_buffer
Xload   tn eni enb vdd_load vss                                     rantank_buffer_load
Xgate   ck gate_en eni enb clk gate vdd_gate vss                    rantank_clkgate
Xspiral sp sn vss                                              rantank_spiral

* tank wiring: 50 um of 10 um met5 to the spiral, routing to the taps
RWP     tp      sp      sky130_fd_pr__res_generic_m5 W=10 L=50 m=1
RWN     tn      sn      sky130_fd_pr__res_generic_m5 W=10 L=50 m=1
Cwdiff  tp      tn      30f
Cwp     tp      vss     10f
Cwn     tn      vss     10f

* tail gate line across the pair
RWT     vtail   vtailc  sky130_fd_pr__res_generic_m1 W=0.5 L=200 m=1
Cwt     vtailc  vss     25f

* clock path
Cwck    ck      vss     15f
Cwclk   clk     vss     10f
Cwrdy   ready   vss     10f

.ends

* ------------------------------------------------------------------- top cell
.subckt rantank vdd vss en iref code3 code2 code1 code0 tcount3 tcount2 tcount1 tcount0
+ refclk ready clk timeout

Xana    en iref code3 code2 code1 code0 gate_en ready clk eni
+ vdd vdd vdd vdd vdd vdd vdd vdd vss  rantank_analog

* REFCLK stopped in power-down
XRG     refclk  eni  vss vss vdd vdd refg  sky130_fd_sc_hd__and2_1

Xseq    refg eni ready tcount3 tcount2 tcount1 tcount0 gate_en timeout vdd vss  rantank_seq

.ends
