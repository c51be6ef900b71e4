* ----------------------------------------------------------------------------
* rantank_seq_cosim.spice                 Sequencer RTL through d_cosim
* ----------------------------------------------------------------------------
.subckt rantank_seq refclk en ready tcount3 tcount2 tcount1 tcount0 gate_en timeout vdd vss

* input buffers
* Kit buffers give every pin a gate load and hand the bridges full-swing edges.
Xbin0  refclk   vss vss vdd vdd refclk_b   sky130_fd_sc_hd__buf_1
Xbin1  en       vss vss vdd vdd en_b       sky130_fd_sc_hd__buf_1
Xbin2  ready    vss vss vdd vdd ready_b    sky130_fd_sc_hd__buf_1
Xbin3  tcount3  vss vss vdd vdd tcount3_b  sky130_fd_sc_hd__buf_1
Xbin4  tcount2  vss vss vdd vdd tcount2_b  sky130_fd_sc_hd__buf_1
Xbin5  tcount1  vss vss vdd vdd tcount1_b  sky130_fd_sc_hd__buf_1
Xbin6  tcount0  vss vss vdd vdd tcount0_b  sky130_fd_sc_hd__buf_1

* bridges into the RTL
* in_low equals in_high, so no input sample is ever x, which Verilog would
* take as a second clock edge.
Ain    [refclk_b en_b ready_b tcount3_b tcount2_b tcount1_b tcount0_b]
+      [d_refclk d_en d_ready d_tcount3 d_tcount2 d_tcount1 d_tcount0]   seq_adc
.model seq_adc adc_bridge  in_low={vdd/2}  in_high={vdd/2}  rise_delay=10p  fall_delay=10p

* RTL in Icarus
* signoff replaces $ROOT with the project root and links the file into the
* run folder. ngspice alone lowers the case of the path, opens it from the
* working folder and only warns if it is missing, so a deck run by hand needs
* a link named $root to the project in its working folder. The output delay
* stands for the clock to Q of the kit flip-flops at tt.
Aseq   [d_refclk d_en d_ready d_tcount3 d_tcount2 d_tcount1 d_tcount0]
+      [d_gate_en d_timeout]                                             seq_rtl
.model seq_rtl d_cosim  simulation="ivlng"  sim_args=["$ROOT/build/rantank_seq.vvp"]  delay=300p

* bridges out of the RTL
Aout   [d_gate_en d_timeout]  [gate_en_a timeout_a]                      seq_dac
.model seq_dac dac_bridge  out_low=0  out_high={vdd}  out_undef={vdd/2}  t_rise=50p  t_fall=50p

* output buffers
Xbout0 gate_en_a vss vss vdd vdd gate_en   sky130_fd_sc_hd__buf_2
Xbout1 timeout_a vss vss vdd vdd timeout   sky130_fd_sc_hd__buf_2

.ends
