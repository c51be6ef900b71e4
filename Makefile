# ----------------------------------------------------------------------------
# Makefile                                    Build and test rantank
# ----------------------------------------------------------------------------
CELLS   := rantank_bias rantank_core rantank_detector rantank_comparator
NETLIST := $(CELLS:%=build/netlist/%.spice)
SPIRAL  := build/rantank_spiral.spice
XSCHEM  := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

.PHONY: all build test wake clean

all: build wake

build: $(NETLIST) $(SPIRAL)

# xschem needs its folder under HOME
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $<
	@test -s $@

# spiral pi model
$(SPIRAL): inductor/spiral.tcl
	@mkdir -p build
	tclsh inductor/spiral.tcl -turns 3 -width 10 -spacing 2 -inner 57 -out $@

wake: build
	signoff sim signoff/rantank.toml wake --corner tt

test: build
	tclsh tests/spiral.test
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    echo "signoff run $$config"; \
	    signoff run $$config | tee build/signoff-$$(basename $$config .toml).txt; \
	    tail -n 1 build/signoff-$$(basename $$config .toml).txt | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

clean:
	rm -rf build
