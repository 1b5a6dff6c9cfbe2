# kokcolumncds build and checks
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := preamp cmfb sampler latch bias lshift
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists copies rtl typ test unit signoff coupling wireloads clean

all: netlists copies rtl layout

# MAIN JOB
# The whole column at tt on the extracted core: ten pixel levels, with and without 50 mV of
# pixel offset.
typ: all
	signoff sim signoff/kokcolumncds.toml column --corner tt

# CHECKS
test: unit signoff coupling wireloads
	@echo "== signoff/pending"; cat signoff/pending

unit:
	python3 -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

# Wiring onto the core's floating nodes, from its extraction: the summed trip at a signal of 0 V
# and 1 V and the layout budgets. A missed budget fails unless signoff/pending lists it as
# coupling-BUDGET. DECIDE_RUNS, decide run folders (build/.../spec/decide/tt_pix_0.7 ...), prints
# their static trips beside the report's.
DECIDE_RUNS ?=

coupling: layout copies
	signoff extract signoff/core.toml core
	python3 layout/coupling.py build/extracted/core.spice $(if $(DECIDE_RUNS),--decide $(DECIDE_RUNS))

# The loop bench wires the core from its schematics; its typed wire loads must stay within
# 20 % of each net's total in a fresh extraction.
wireloads: layout copies
	signoff extract signoff/core.toml core
	python3 benches/wireloads.py benches/loops.sp build/extracted/core.spice

clean:
	rm -rf build

# NETLISTS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -n -s -q -x -o build/xschem -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# SUBCIRCUIT COPIES
# xschem comments out a top-level .subckt and .ends. The drawn core's schematic is its SPICE
# level with its three leaf cells below it; bias and latch get plain copies for the benches
# of the core's own configuration, which lists the core alone.
copies: build/spice/core.spice build/spice/bias.spice build/spice/latch.spice

UNCOMMENT := sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d'

build/spice/core.spice: spice/core.spice $(NETLISTS)
	@mkdir -p build/spice
	{ cat spice/core.spice; for cell in preamp cmfb sampler; do $(UNCOMMENT) build/xschem/$$cell.spice; done; } > $@

build/spice/%.spice: build/xschem/%.spice
	@mkdir -p build/spice
	$(UNCOMMENT) $< > $@

# LOGIC
# logic builds the column's logic and runs the sequencer's bench over the 32-step and
# 1024-step windows; flow runs the kit's stock OpenROAD flow on the sequencer at 1024 steps in
# build/flow (about 2 minutes on 2 cores); timing draws doc/timing.png from one conversion.
.PHONY: logic flow timing

rtl: build/rtl/column_logic.vvp

build/rtl/column_logic.vvp: benches/column_logic.sv rtl/seq.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ -s column_logic benches/column_logic.sv rtl/seq.sv

SEQ_BENCH := tests/seq/seq_bench.sv tests/seq/seq_tb.sv rtl/seq.sv

logic: rtl build/rtl/seq_bench.vvp
	vvp -n build/rtl/seq_bench.vvp | tee build/rtl/seq_bench.log
	@grep -qx 'failures = 0' build/rtl/seq_bench.log || { echo "the sequencer bench failed"; exit 1; }

build/rtl/seq_bench.vvp: $(SEQ_BENCH)
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ -s seq_bench $(SEQ_BENCH)

flow:
	flow/run.sh build/flow
	python3 flow/report.py build/flow

timing: doc/timing.png

doc/timing.png: doc/plots/timing.py tests/seq/seq_trace.sv benches/column_logic.sv rtl/seq.sv
	python3 doc/plots/timing.py $@

# RECORDS OUTSIDE CI
# Long sweeps run by hand; doc/runs.md keeps what each gave. Each has its own folder in build/.
MC_SAMPLES ?= 200
MC_CORNER_SAMPLES ?= 30
MC_CORES ?= 2
MC_FLAGS ?=
CORES ?= 2
BENCHES = $(shell python3 -c 'import tomllib; print(*(bench["name"] for bench in tomllib.load(open("signoff/kokcolumncds.toml", "rb"))["bench"]))')
CROSSINGS := x_slow_cold,x_fast_hot_low,x_slow_passives_low,x_fast_passives_high
BLOCK_DECKS := build/crossings/decks/latch_tran.sp build/crossings/decks/lshift_tran.sp

.PHONY: mc mc_corners mc_ss_cold mc_ff_hot corners crossings

# MISMATCH RECORDS
# The trip bench at pix 0.7 V on the extracted core (MC_FLAGS=--schematic for the schematic),
# one run for each fixed seed: seeds 1 to 200 at tt, and seeds 1 to 30 at ss_cold and at
# ff_hot. Each folder gets trip.csv (every seed's trip and 50 mV shift) and summary.txt (sigma,
# mean +- 3 sigma, every sample beyond 4 sigma of the others, and the seeds again). The summary
# is written even when a row misses, and the target still fails then. One run takes about 3
# minutes of one core at each corner, so make mc takes about 5 h on 2 cores (MC_CORES) and
# 1 h 45 min on 6, and make mc_corners about 1 h 35 min on 2 and 40 min on 6.
define mismatch_record
	@mkdir -p $(3)
	signoff sim signoff/kokcolumncds.toml trip --corner $(1) $(MC_FLAGS) --samples $(2) -j $(MC_CORES) --out $(3)/run > $(3)/sim.log 2>&1; \
	status=$$?; cat $(3)/sim.log; \
	python3 benches/mismatch.py --samples $(2) $(3)/run/spec/trip $(3)/trip.csv $(4) > $(3)/summary.txt && \
	cat $(3)/summary.txt && exit $$status
endef

mc: all
	$(call mismatch_record,tt,$(MC_SAMPLES),build/mc,doc/trip_histogram.png)

# Both corners, the second even when the first misses a row.
mc_corners:
	$(MAKE) -k mc_ss_cold mc_ff_hot

mc_ss_cold mc_ff_hot: mc_%: all
	$(call mismatch_record,$*,$(MC_CORNER_SAMPLES),build/mc_$*,build/mc_$*/trip_histogram.png)

# As in CI, with the core extracted from its layout.
corners: all
	signoff sim signoff/kokcolumncds.toml $(BENCHES) --corner tt,ss_cold,ff_hot --samples 0 -j $(CORES) --out build/corners

# On the schematic. Block benches first, then the column's at pix 0.7 V; the second runs
# even when the first misses a row.
crossings: all $(BLOCK_DECKS)
	signoff sim runs/crossings.toml gain loops startup latch_tran lshift_tran --schematic --corner $(CROSSINGS) \
	  --samples 0 -j $(CORES) --out build/crossings/blocks; \
	status=$$?; \
	signoff sim runs/crossings.toml decide column --schematic --corner $(CROSSINGS) --at pix=0.7 \
	  --samples 0 -j $(CORES) --out build/crossings/pixel && exit $$status

# The block decks name their own kit section, temperature and supplies for a run by hand.
# These copies leave all three to the corner, and the cells to signoff.
build/crossings/decks/%.sp: tests/blocks/%.sp
	@mkdir -p build/crossings/decks
	sed -e '/^\.lib /d' -e '/^\.temp /d' -e 's/^\.param avdd=[^ ]* dvdd=[^ ]*/.param avdd={vdd}/' -e '/^\.subckt /,/^\.ends/d' $< > $@
	@grep -q '^\.param avdd={vdd}' $@ || { echo "$<: no '.param avdd=... dvdd=...' line to replace"; rm -f $@; exit 1; }

# WHOLE-COLUMN SPECIAL CASES
# No CI rows: each target runs its benches through runs/column_runs.toml into its own
# folder under build/runs, and doc/column_runs.md records the results. A missed row does not
# stop the target, so that the record is complete. The benches probe the sampler's plates by
# their schematic names, so they run on the schematic.
RUNS := runs/column_runs.toml
RUN_CORNERS := tt,ss_cold,ff_hot
RUN_FLAGS := --schematic -j 2

.PHONY: backtoback outofrange column1024

backtoback: all
	-signoff sim $(RUNS) backtoback --corner $(RUN_CORNERS) $(RUN_FLAGS) --out build/runs/backtoback

outofrange: all
	-signoff sim $(RUNS) outofrange --corner $(RUN_CORNERS) $(RUN_FLAGS) --out build/runs/outofrange

# The full conversion takes about 25 minutes at reltol 1e-6, once at gmin 1e-15 and once at
# the default. At the default gmin the held plate drifts by about 3 mV, which no device does,
# so that comparison is printed for the record and does not fail the target.
HOLD_LONG := build/runs/column1024/spec/column1024/ff_hot_hold_gmin
HOLD_WINDOW := build/runs/window32/spec/window32/ff_hot_hold_gmin

column1024: all build/rtl/column_logic_1024.vvp
	-signoff sim $(RUNS) window32 --corner ff_hot $(RUN_FLAGS) --out build/runs/window32
	-signoff sim $(RUNS) column1024 --corner ff_hot $(RUN_FLAGS) --out build/runs/column1024
	@echo "== default gmin"
	-python3 benches/column_runs.py compare $(HOLD_LONG)_0 $(HOLD_WINDOW)_0
	@echo "== gmin 1e-15"
	python3 benches/column_runs.py compare $(HOLD_LONG)_1e-15 $(HOLD_WINDOW)_1e-15

build/rtl/column_logic_1024.vvp: benches/column_logic.sv rtl/seq.sv
	@mkdir -p build/rtl
	iverilog -g2012 -P column_logic.STEPS=1024 -o $@ -s column_logic benches/column_logic.sv rtl/seq.sv

# LAYOUT
# The drawn core: Magic's kit generators placed and wired by layout/core.tcl; make pex extracts
# it, reports the wiring onto the floating nodes and simulates its gain.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout pex png

layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl layout/centroid.py
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl

pex: layout netlists copies
	signoff extract signoff/core.toml core
	python3 layout/coupling.py build/extracted/core.spice $(if $(DECIDE_RUNS),--decide $(DECIDE_RUNS)); echo "coupling.py exit $$?"
	signoff sim signoff/core.toml gain --corner tt,ss_cold,ff_hot

png: doc/core_layout.png

doc/core_layout.png: build/layout/core.gds layout/png.py
	klayout -zz -r layout/png.py

# MODEL
# The model bench at the three corners and over 10 mismatch samples at tt, on the extracted
# core, as the rows model_agreement and model_agreement_mc run it; then the agreement, the
# trip-sigma breakdown and the noise with frozen kT/C (build/model/summary.txt), the summary
# that make conv reads, and the agreement plot. The summary fails when a run misses 0.3 mV.
MODEL_CORES ?= 4

.PHONY: model

model: all
	signoff sim signoff/kokcolumncds.toml model --corner tt,ss_cold,ff_hot --samples 0 -j $(MODEL_CORES) \
	  --out build/model/corners > build/model_corners.log 2>&1; cat build/model_corners.log
	signoff sim signoff/kokcolumncds.toml model --corner tt --samples 10 -j $(MODEL_CORES) \
	  --out build/model/mc > build/model_mc.log 2>&1; cat build/model_mc.log
	python3 model/summary.py build/model $(MODEL_SUMMARY) doc/model_agreement.png > build/model/summary.txt; \
	status=$$?; cat build/model/summary.txt; exit $$status

# MODEL CONVERSION SWEEP
# The model's 10-bit conversion of 1000 columns at a fixed seed, on the model bench's summary:
# figures in build/conv/conv.json, plots doc/inl_dnl.png and doc/transfer.png. Not run in CI.
# COLUMN_RUNS, a folder of whole-column run folders (32-step window), adds their codes to the
# transfer plot, e.g. COLUMN_RUNS=build/plots/column/spec/column.
MODEL_SUMMARY := build/model/summary.json
COLUMN_RUNS ?=

.PHONY: conv plots

conv:
	python3 model/conv.py $(MODEL_SUMMARY) --json build/conv/conv.json --inl-dnl doc/inl_dnl.png \
	  --transfer doc/transfer.png $(if $(COLUMN_RUNS),--column-runs $(COLUMN_RUNS))

# DATASHEET PLOTS
# The noise density from the noise bench at the three corners, 27 and 85 C, on the extracted
# core, then the conversion sweep. The bench runs only when its folder is missing; a run that
# stops half way leaves no folder behind.
NOISE_RUNS := build/plots/noise
NOISE_SIM := signoff sim signoff/kokcolumncds.toml noise --corner tt,ss_cold,ff_hot --at temp=27,85 -j 2

plots: $(NOISE_RUNS)
	python3 doc/plots/noise_density.py $(NOISE_RUNS) doc/noise_density.png --count 6 --run "$(NOISE_SIM)"
	$(MAKE) conv

$(NOISE_RUNS):
	$(MAKE) all
	rm -rf $@.partial
	$(NOISE_SIM) --out $@.partial
	mv $@.partial $@
