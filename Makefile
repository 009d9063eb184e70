CORNER ?= tt
VIN ?= 0.825
CORNERS := tt ss ff
CELLS := bias ldo ring level_shifter sampler pin_load
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
COSIM_RTL := rtl/reset_sync.sv rtl/gray_counter.sv rtl/phase_decode.sv rtl/sinc2_decimator.sv \
  rtl/viswell_logic.sv rtl/viswell_cosim.sv
COSIM := build/cosim/viswell_cosim.so
DRAWN := ring level_shifter sampler pin_load core
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
GDS := $(DRAWN:%=build/layout/%.gds)

export PDK := ihp-sg13g2

.PHONY: all netlist cosim layout extract rules check test signoff sim test-logic mc crossings split \
  model linearity plots decim-flow clean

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

# LAYOUT
layout: $(GDS)

# The core places the other drawn cells from their GDS.
build/layout/core.gds: $(filter-out build/layout/core.gds,$(GDS))

build/layout/%.gds: layout/%.tcl layout/vias.tcl layout/leaf.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	@test -s $@ || { echo "magic wrote no $@" >&2; exit 1; }

rules: $(GDS)
	python3 layout/rules.py $(GDS)

# Each drawn cell alone (DRC, LVS, extraction, its own row), then the ring benches on the
# extracted core.
extract: all layout
	@echo "make extract: about 5 minutes; the ring and leakage benches run last"
	for cell in $(DRAWN); do signoff run signoff/$$cell.toml || exit 1; done
	$(MAKE) rules
	signoff sim signoff/viswell.toml ring leakage --samples 0 --out build/extracted_core

test-logic:
	tests/cases/logic/run.sh

# THE TEST COMMAND
# Every part runs, and any failure fails the target at the end.
check: all layout
	@echo "make check: about 40 minutes on 8 cores; each signoff run prints its verdict as it ends"
	status=0; \
	python3 -m pytest -q tests || status=1; \
	python3 layout/rules.py $(GDS) || status=1; \
	for cell in $(DRAWN); do signoff run signoff/$$cell.toml || status=1; done; \
	signoff run signoff/viswell.toml || status=1; \
	exit $$status

# The corner and input are checked before anything is built.
sim:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "CORNER=$(CORNER) is not a corner; use one of: $(CORNERS)" >&2; exit 2;; esac
	@python3 -c "import sys; v=float('$(VIN)'); sys.exit(0 if 0 <= v <= 1.32 else 1)" 2>/dev/null || \
	  { echo "VIN=$(VIN) is outside the allowed 0 to 1.32 V (a number in volts)" >&2; exit 2; }
	$(MAKE) all layout
	@echo "make sim: one converter run at $(CORNER), about 14 minutes (16 at ff); signoff prints its figures at the end"
	signoff sim signoff/viswell.toml converter --corner $(CORNER) --at vin=$(VIN)

# MISMATCH RUN
# Outside CI: 100 fixed-seed samples of the ring and sampler benches at tt, and a few of the whole
# converter for phase_tracking under mismatch.
MC_SAMPLES := 100
MC_CONVERTER_SAMPLES := 5
MC_SEED := 1
MC_JOBS ?= 8

MC_RUN = $(MC_SAMPLES) samples of the ring and sampler benches and $(MC_CONVERTER_SAMPLES) of the \
  converter at tt with seed $(MC_SEED) (sample numbers from 10001), extracted ring, level shifters \
  and samplers

mc: all layout
	@echo "make mc: about 35 minutes on 8 cores, the converter samples (14 minutes each) last"
	-signoff sim signoff/viswell.toml ring sampler --corner tt --samples $(MC_SAMPLES) \
	  --seed $(MC_SEED) -j $(MC_JOBS) --out build/mc
	-signoff sim signoff/viswell.toml converter --corner tt --samples $(MC_CONVERTER_SAMPLES) \
	  --seed $(MC_SEED) -j $(MC_JOBS) --out build/mc_converter
	python3 benches/mc.py build/mc/spec ring sampler --converter build/mc_converter/spec \
	  --run "$(MC_RUN), \`signoff sim\` on $$(date -u +%F) at $$(git describe --always --dirty)." \
	  > build/mc/summary.md
	cp build/mc/summary.md doc/mismatch.md

# CROSSINGS
# Outside CI, once: the four crossings of sim/crossings.toml on each block's shortest bench, the
# start-up with the input at 0 V at the three corners (review R8), and the level shifter alone
# at ss with 1.32 V (review R7). Failures are kept in the logs for doc/crossings.md.
CROSSINGS := ss_high_vdd,ff_low_vdd,ff_slow_rc,ss_fast_rc
CROSS_JOBS ?= 8

crossings: all layout
	@echo "make crossings: about 40 minutes on 8 cores"
	-signoff sim sim/crossings.toml ring leakage regulator sampler startup --corner $(CROSSINGS) \
	  --samples 0 -j $(CROSS_JOBS) --out build/crossings
	-signoff sim sim/crossings.toml startup --corner tt,ss,ff --samples 0 -j $(CROSS_JOBS) \
	  --out build/crossings_startup
	-signoff sim sim/crossings.toml startup_vref --corner tt,ss,ff --at vref_late=0,1 --samples 0 \
	  -j $(CROSS_JOBS) --out build/crossings_vref
	-signoff sim signoff/level_shifter.toml level_shifter_delay --corner ss --at vdd=1.32 \
	  --samples 0 --out build/crossings_shifter

# SUPPLY SPLIT
# Outside CI: the analog supply current by block at tt, ss and ff, at mid-scale and at 0.55 V.
split: all layout
	@echo "make split: about 5 minutes on 3 cores"
	signoff sim signoff/viswell.toml split --corner tt,ss,ff --samples 0 -j 3 --out build/split

# MODEL
# The model bench at the three corners, each fitted from its own extracted-core tables, and the
# model's counts beside the core's.
MODEL_JOBS ?= 3

model: all layout
	@echo "make model: about 5 minutes on 3 cores"
	signoff sim signoff/viswell.toml model --corner tt,ss,ff --samples 0 -j $(MODEL_JOBS) \
	  --out build/model
	python3 model/compare.py build/model/spec/model

# A ramp of 2200 words on each corner's fitted model. Its INL table goes to doc/linearity.md.
linearity:
	@test -f build/model/spec/model/tt/params.txt || $(MAKE) model
	@echo "make linearity: about 2 minutes"
	python3 model/linearity.py build/model/spec/model --out build/linearity \
	  --run "Made by \`make linearity\` on $$(date -u +%F) at $$(git describe --always --dirty)."
	cp build/linearity/linearity.md doc/linearity.md

# LOGIC FLOW
# The logic through the kit's stock OpenROAD flow, then its slack at the slow and fast corners,
# its route violations and its power.
decim-flow:
	@echo "make decim-flow: about 3 minutes"
	flow/run.sh && flow/report.py

# PLOTS
# The datasheet's figures in doc/img, from the benches' own output: the model bench's tables,
# the linearity ramp, the regulator and converter benches at tt, and the drawn core.
plots: all layout
	@test -f build/linearity/inl_tt.csv || $(MAKE) linearity
	@echo "make plots: about 17 minutes, the converter run at tt the longest"
	signoff sim signoff/viswell.toml regulator converter --corner tt --samples 0 -j 2 \
	  --out build/plot_runs
	python3 doc/plots.py --model build/model --inl build/linearity --regulator build/plot_runs \
	  --startup build/plot_runs --gds build/layout/core.gds --out doc/img

clean:
	rm -rf build
