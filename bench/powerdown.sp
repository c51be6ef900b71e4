powerdown: supply and IREF current with EN low and REFCLK running
* ----------------------------------------------------------------------------
* powerdown.sp                         Power-down current, split by block
* ----------------------------------------------------------------------------
* The top cell is instantiated level by level, so that every block's supply
* has a source of its own. Their sum is the current of the VDD pin.
.include ../netlist/rantank.spice
.include ../build/rantank_seq_gates.spice
.include ../build/rantank_spiral.spice

* block supplies
Ven_s   vdd_en    0   {vdd}
Vbias   vdd_bias  0   {vdd}
Vcore   vdd_core  0   {vdd}
Vdet    vdd_det   0   {vdd}
Vcmp    vdd_cmp   0   {vdd}
Vbuf    vdd_buf   0   {vdd}
Vload   vdd_load  0   {vdd}
Vgate   vdd_gate  0   {vdd}
Vseq    vdd_seq   0   {vdd}
Vref    vref      0   {vdd}

* reference current from the bench's own supply, IREF pin current through Viref
Iref0   mir     0       100u
XPM0    mir     mir     vref vref  sky130_fd_pr__pfet_01v8 W=40 L=1 nf=4 ad=4.06 as=5.8 pd=24.32 ps=30.4
XPM1    irefm   mir     vref vref  sky130_fd_pr__pfet_01v8 W=40 L=1 nf=4 ad=4.06 as=5.8 pd=24.32 ps=30.4
Viref   irefm   iref    0

* one wake, then EN low for 1.2 us
Ven     enin    0       pwl(0 0 5n 0 5.1n {vdd} 150n {vdd} 150.1n 0)
Ren     enin    en      100
Vrc     rcin    0       pulse(0 {vdd} 7n 0.5n 0.5n 15.125n 31.25n)
Rrc     rcin    refclk  50
Vhi     hi      0       {vdd}
Rc3     0       c3      1k
Rc2     hi      c2      1k
Rc1     hi      c1      1k
Rc0     hi      c0      1k
Rt3     0       t3      1k
Rt2     hi      t2      1k
Rt1     0       t1      1k
Rt0     0       t0      1k

* the top cell, level by level
Xana    en iref c3 c2 c1 c0 gate_en ready clk eni
+ vdd_en vdd_bias vdd_core vdd_det vdd_cmp vdd_buf vdd_load vdd_gate 0  rantank_analog
XRG     refclk  eni  0 0 vdd_seq vdd_seq refg  sky130_fd_sc_hd__and2_1
Xseq    refg eni ready t3 t2 t1 t0 gate_en timeout vdd_seq 0  rantank_seq
Cclk    clk     0       50f

.save i(ven_s) i(vbias) i(vcore) i(vdet) i(vcmp) i(vbuf) i(vload) i(vgate) i(vseq) i(viref) v(clk)

* KLU took 21 % less time than the default solver, and moved idd_pd_ua by
* 0.000003 uA (tt, schematic). KLU with ngspice's default charge tolerance,
* in place of the 1e-16 C that the configuration sets, took 146 s against
* 269 s and moved idd_pd_ua from 0.06339 to 0.06371 uA (fast, schematic).
.option klu chgtol=1e-14

.control
tran 100p 1350n

* averages over the last 1.1 us, in nA
foreach source ven_s vbias vcore vdet vcmp vbuf vload vgate vseq
  meas tran avg_$source avg i($source) from=250n to=1350n
end
meas tran avg_iref avg i(viref) from=250n to=1350n
meas tran clk_max_v max v(clk) from=160n to=1350n

let pd_en_na   = -avg_ven_s * 1e9
let pd_bias_na = -avg_vbias * 1e9
let pd_core_na = -avg_vcore * 1e9
let pd_det_na  = -avg_vdet  * 1e9
let pd_cmp_na  = -avg_vcmp  * 1e9
let pd_buf_na  = -avg_vbuf  * 1e9
let pd_load_na = -avg_vload * 1e9
let pd_gate_na = -avg_vgate * 1e9
let pd_seq_na  = -avg_vseq  * 1e9
let pd_iref_na = avg_iref * 1e9
let idd_pd_ua  = (pd_en_na + pd_bias_na + pd_core_na + pd_det_na + pd_cmp_na + pd_buf_na + pd_load_na + pd_gate_na + pd_seq_na + pd_iref_na) * 1e-3

echo "pd_en_na = $&pd_en_na"
echo "pd_bias_na = $&pd_bias_na"
echo "pd_core_na = $&pd_core_na"
echo "pd_det_na = $&pd_det_na"
echo "pd_cmp_na = $&pd_cmp_na"
echo "pd_buf_na = $&pd_buf_na"
echo "pd_load_na = $&pd_load_na"
echo "pd_gate_na = $&pd_gate_na"
echo "pd_seq_na = $&pd_seq_na"
echo "pd_iref_na = $&pd_iref_na"
echo "clk_max_v = $&clk_max_v"
echo "idd_pd_ua = $&idd_pd_ua"
.endc

.end
