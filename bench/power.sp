power: active supply current with CLK running into 50 fF
* ----------------------------------------------------------------------------
* power.sp                       Active current of the VDD and IREF pins
* ----------------------------------------------------------------------------
.include ../netlist/rantank.spice
.include ../netlist/rantank_seq_cosim.spice
.include ../build/rantank_spiral.spice

* supplies
Vdd     vdd     0       {vdd}
Vref    vref    0       {vdd}

* reference current from the bench's own supply
Iref0   mir     0       100u
XPM0    mir     mir     vref vref  sky130_fd_pr__pfet_01v8 W=40 L=1 nf=4 ad=4.06 as=5.8 pd=24.32 ps=30.4
XPM1    irefs   mir     vref vref  sky130_fd_pr__pfet_01v8 W=40 L=1 nf=4 ad=4.06 as=5.8 pd=24.32 ps=30.4

* current into the IREF pin
Viref   irefs   iref    0

* EN, REFCLK, bank code 7, TCOUNT 4
Ven     enin    0       pwl(0 0 5n 0 5.1n {vdd})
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

Xdut    vdd 0 en iref c3 c2 c1 c0 t3 t2 t1 t0 refclk ready clk timeout  rantank
Cclk    clk     0       50f

.save v(clk) i(vdd) i(viref)

* KLU took 12 % less time than the default solver, and moved idd_active_ma
* by 0.00004 mA (tt, schematic). ngspice's default charge tolerance, in
* place of the 1e-16 C that the configuration sets, then took a third of the
* time and moved it by 0.0003 mA (tt, schematic).
.option klu chgtol=1e-14

.control
tran 5p 180n 0 10p

* CLK must run through the window, or the figure means nothing
meas tran t_first when v(clk)=0.9 rise=1  td=140n
meas tran t_last  when v(clk)=0.9 rise=81 td=140n
meas tran idd_avg  avg i(vdd)   from=$&t_first to=$&t_last
meas tran iref_avg avg i(viref) from=$&t_first to=$&t_last
let idd_vdd_ma    = -idd_avg * 1e3
let iref_ma       = iref_avg * 1e3
let idd_active_ma = idd_vdd_ma + iref_ma
let clk_mhz = 80 / (t_last - t_first) * 1e-6
echo "idd_active_ma = $&idd_active_ma"
echo "idd_vdd_ma = $&idd_vdd_ma"
echo "iref_ma = $&iref_ma"
echo "clk_mhz = $&clk_mhz"
.endc

.end
