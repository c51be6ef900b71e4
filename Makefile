# ----------------------------------------------------------------------------
# Makefile                                    Build and test rantank
# ----------------------------------------------------------------------------
CELLS   := rantank_bias rantank_core rantank_detector rantank_comparator \
           rantank_buffer rantank_buffer_load rantank_clkgate
NETLIST := $(CELLS:%=build/netlist/%.spice)
SPIRAL  := build/rantank_spiral.spice
LAYOUT  := build/gds/rantank_core.gds
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEM  := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

.PHONY: all build test wake macro crossing clean

all: build macro

build: $(NETLIST) $(SPIRAL) seq $(LAYOUT)

# xschem needs its folder under HOME
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $<
	@test -s $@

# Magic runs in a fresh folder: a stale .mag of a generated cell stops gds write
build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	rm -rf $@ build/layout/$* && mkdir -p build/layout/$*
	cd build/layout/$* && GDS_OUT=$(CURDIR)/$@ $(MAGIC) $(CURDIR)/$< > magic.log 2>&1
	@test -s $@

# spiral pi model
$(SPIRAL): inductor/spiral.tcl
	@mkdir -p build
	tclsh inductor/spiral.tcl -turns 3 -width 10 -spacing 2 -inner 57 -out $@

wake: build
	signoff sim signoff/rantank.toml wake --corner tt

macro: build
	signoff sim signoff/rantank.toml macro placed --corner tt

# every block's shortest bench at the three corner crossings, outside CI;
# signoff/crossing.toml holds the wake and threshold rows of two of them in CI.
# --samples applies to every bench of a call, so the benches whose rows have
# no samples run apart.
crossing: build
	signoff sim bench/crossing.toml wake threshold duty --samples 10 --out build/signoff/crossing
	signoff sim bench/crossing.toml bufstart release window --samples 0 --out build/signoff/crossing_nominal

test: build
	tclsh tests/spiral.test
	tclsh tests/release.test
	tclsh tests/tune.test
	tclsh tests/noise.test
	tclsh tests/duty.test
	tclsh tests/settle.test
	tclsh tests/bufloop.test
	tclsh tests/sweep.test
	tclsh tests/window.test
	tclsh tests/threshold.test
	@echo "signoff/pending: every row not met and every part not built yet"
	@cat signoff/pending
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    echo "signoff run $$config"; \
	    signoff run $$config | tee build/signoff-$$(basename $$config .toml).txt; \
	    tail -n 1 build/signoff-$$(basename $$config .toml).txt | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

clean:
	rm -rf build

# ---------------------------------------------------------------- sequencer

SEQ_KIT   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQ_LIB   := $(SEQ_KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_CELLS := $(SEQ_KIT)/spice/sky130_fd_sc_hd.spice
SEQ_AVOID := -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*

.PHONY: seq seq-test

seq: build/rantank_seq.vvp build/rantank_seq_gates.spice

# RTL for d_cosim
build/rantank_seq.vvp: rtl/rantank_seq.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

# gate-level view on kit cells
SEQ_SYNTH = read_slang $<; \
    synth -top rantank_seq -flatten; \
    dfflibmap $(SEQ_AVOID) -liberty $(SEQ_LIB); \
    abc $(SEQ_AVOID) -liberty $(SEQ_LIB); \
    hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
    opt_clean -purge; \
    tee -q -o build/rantank_seq_gates.stat stat -liberty $(SEQ_LIB); \
    write_verilog -noattr -noexpr -nohex -nodec $@

# abc hangs where TERM is unset or dumb or TMPDIR is long
build/rantank_seq_gates.v: rtl/rantank_seq.sv
	@mkdir -p build
	TMPDIR=/tmp TERM=xterm yosys -q -l build/rantank_seq_gates.log -p '$(SEQ_SYNTH)'

build/rantank_seq_gates.spice: build/rantank_seq_gates.v tools/gates2spice.tcl
	tclsh tools/gates2spice.tcl $< $(SEQ_CELLS) $@

# self-checking bench
seq-test:
	@mkdir -p build/seq
	iverilog -g2012 -Wall -o build/seq/rantank_seq_tb.vvp bench/seq/rantank_seq_tb.sv rtl/rantank_seq.sv
	vvp -n build/seq/rantank_seq_tb.vvp > build/seq/rantank_seq_tb.txt; \
	    status=$$?; grep -E '^(FAIL|failures =|unknown_outputs =)' build/seq/rantank_seq_tb.txt; \
	    test $$status -eq 0 \
	    && grep -qx 'failures = 0' build/seq/rantank_seq_tb.txt \
	    && grep -qx 'unknown_outputs = 0' build/seq/rantank_seq_tb.txt \
	    || { echo "seq-test: sequencer bench failed, see build/seq/rantank_seq_tb.txt"; exit 1; }

# ---------------------------------------------------------------- layout view

.PHONY: layout-png

layout-png: doc/rantank_core_layout.png

doc/rantank_core_layout.png: build/gds/rantank_core.gds tools/layout_png.py
	$(PYTHON_EXE) tools/layout_png.py $< $@ 900
