CORNER ?= tt
VIN ?= 0.825
CORNERS := tt ss ff
CELLS := bias ldo ring level_shifter sampler
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
COSIM_RTL := rtl/reset_sync.sv rtl/gray_counter.sv rtl/phase_decode.sv rtl/viswell_logic.sv rtl/viswell_cosim.sv
COSIM := build/cosim/viswell_cosim.so

export PDK := ihp-sg13g2

.PHONY: all netlist cosim check test signoff sim test-logic clean

all: netlist cosim

netlist: $(NETLISTS)

cosim: $(COSIM)

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/$(@D) -N $(@F) $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line" >&2; rm -f $@; exit 1; }

$(COSIM): $(COSIM_RTL) sim/cosim/build.sh
	sim/cosim/build.sh

test-logic:
	tests/cases/logic/run.sh

# THE TEST COMMAND
check: all
	python3 -m pytest -q tests
	signoff run signoff/viswell.toml

sim:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "CORNER=$(CORNER) is not a corner; use one of: $(CORNERS)" >&2; exit 2;; esac
	@python3 -c "import sys; v=float('$(VIN)'); sys.exit(0 if 0 <= v <= 1.32 else 1)" 2>/dev/null || \
	  { echo "VIN=$(VIN) is outside the allowed 0 to 1.32 V (a number in volts)" >&2; exit 2; }
	$(MAKE) all
	signoff sim signoff/viswell.toml converter --corner $(CORNER) --at vin=$(VIN)

clean:
	rm -rf build
