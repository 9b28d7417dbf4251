# rfwake: build, test (`make test`) and sign-off targets

PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
CONFIGS := $(wildcard signoff/*.toml)
RUN_CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(CONFIGS))

.PHONY: all test pytest layout model signoff frontend crossings norton power_budget match_input match_sensitivity mim_check phase_sweep trim_samples model_curves layout_png lock pending clean

all: test

pytest:
	$(PYTHON) -m pytest -q tests

lock:
	$(SIGNOFF) lock

pending:
	@echo "== signoff/pending: what is not met or not built yet =="
	@cat signoff/pending

# Layouts: each block's Magic Tcl script places the kit's device generators and draws the wiring;
# it writes build/layout/CELL.mag (with its generated device cells) and build/layout/CELL.gds.
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := rect limiter

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl < /dev/null > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "layout: $@ was not written"; tail -20 build/layout/$*.log; exit 1; }

# Small PNGs of the layouts for doc/, outside CI (the klayout module of $(KLAYOUT_PYTHON)).
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

layout_png: layout
	@for c in $(LAYOUT_CELLS); do $(KLAYOUT_PYTHON) layout/plot_layout.py build/layout/$$c.gds doc/$$c-layout.png 400 || exit 1; done

# The Verilog-A model (model/rfwake.va), which signoff/rfwake.toml loads into every simulation
# through [spice] osdi.
OPENVAF ?= openvaf

model: build/model/rfwake.osdi

build/model/rfwake.osdi: model/rfwake.va
	@mkdir -p build/model
	$(OPENVAF) model/rfwake.va -o $@

# signoff runs every configuration whole; only SIGNOFF PASS is signed off.
signoff: lock layout model
	@for c in $(RUN_CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run -j $(JOBS) $$c || exit 1; done

test: pytest pending layout signoff

# the main job: the whole front end at tt from -11 dBm
frontend:
	$(SIGNOFF) sim signoff/rfwake.toml frontend --corner tt

# Corner crossings, outside CI: each block's shortest bench once at the combinations of process,
# temperature, supply and passives that the three sign-off corners leave out.
CROSS_CONFIG := signoff/crossings/crossings.toml
CROSS_CORNERS := ss_cold_highvdd,ff_hot_lowvdd,ss_cold_passives_low,ff_hot_passives_high
CROSS_BENCHES := rect_m11 rect_m10 limiter_dc limiter_ac idle startup comp_ramp nofalse trim frontend burst_overshoot

crossings:
	$(SIGNOFF) sim $(CROSS_CONFIG) $(CROSS_BENCHES) --corner $(CROSS_CORNERS) --samples 0 -j $(JOBS) --out build/crossings

# The rectifier's Norton drives, outside CI: forced VOUT points of the RF path and the
# least-squares line through them, at -10 dBm at each corner for the cold start and at 0 dBm,
# ss_cold for the burst. Writes benches/norton_drives.toml and benches/norton_burst.inc; the
# norton_check bench reruns one fitted point in CI.
NORTON_CONFIG := benches/norton_fit.toml
NORTON_OUT := build/norton

norton: layout
	$(SIGNOFF) sim $(NORTON_CONFIG) norton --corner tt,ss_cold,ff_hot -D power=-10 -D vouts=0.3,0.6,0.9,1.2 -j 3 --out $(NORTON_OUT)/cold_start
	$(SIGNOFF) sim $(NORTON_CONFIG) norton --corner ss_cold -D power=0 -D vouts=1.2,1.5,1.8 --out $(NORTON_OUT)/burst
	$(PYTHON) benches/norton_write.py benches/norton_drives.toml benches/norton_burst.inc cold_start=-10:$(NORTON_OUT)/cold_start burst=0:$(NORTON_OUT)/burst

# The rectifier's power budget at the rect_m10 crossing, tt and ff_hot, outside CI: writes
# doc/power-budget.md and doc/power-budget-ff_hot.md. It probes devices by name, so it runs the
# schematic.
BUDGET_OUT := build/power_budget

power_budget:
	$(SIGNOFF) sim signoff/budget/budget.toml rect_budget --corner tt,ff_hot --schematic -j 2 --out $(BUDGET_OUT)
	cp $(BUDGET_OUT)/spec/rect_budget/tt/power_budget/power-budget.md doc/power-budget.md
	cp $(BUDGET_OUT)/spec/rect_budget/ff_hot/power_budget/power-budget.md doc/power-budget-ff_hot.md

# The off-core match, outside CI. match_input reads the rectifier's input at -10 dBm with VOUT
# forced to MATCH_VOUT (the rect_m10 crossing at tt) and prints the L-match arithmetic;
# match_sensitivity reruns vout_m11dbm and pce_m10dbm at tt with both Cm at -10% and +10% and
# writes doc/match-sensitivity.md.
MATCH_CONFIG := signoff/match/match.toml
MATCH_VOUT ?= 0.53

match_input: layout
	$(SIGNOFF) sim $(MATCH_CONFIG) match_input --corner tt -D vout=$(MATCH_VOUT) --out build/match_input

match_sensitivity: layout
	$(SIGNOFF) sim $(MATCH_CONFIG) rect_m11 rect_m10 --corner tt,tt_cm_low,tt_cm_high -j 3 --out build/match
	$(PYTHON) benches/match_table.py build/match/spec/values.csv doc/match-sensitivity.md

# rect_m10 at tt on the extracted netlist with and without Magic's metal overlap across each MIM
# unit, outside CI: the figures go to the design notes.
mim_check: layout
	$(SIGNOFF) sim $(MATCH_CONFIG) rect_m10 rect_m10_mim --corner tt -j 2 --out build/mim_check

# The phase sweep, outside CI: VOUT against the ports' phase difference from pi to 0 at tt, at
# -14 and -10 dBm, rect and limiter extracted. Writes doc/phase-sweep.md and its plot. A phase
# with no settled crossing stays in the table as such, and the target then fails.
PHASE_CONFIG := signoff/phase/phase.toml
PHASE_OUT := build/phase
PHASES := 1,0.875,0.75,0.5,0.25,0
PHASE_POWERS := -14 -10

phase_sweep: layout
	@status=0; \
	for p in $(PHASE_POWERS); do \
	  rm -rf $(PHASE_OUT)/p$$p; \
	  $(SIGNOFF) sim $(PHASE_CONFIG) phase_sweep --corner tt -D power=$$p -D phases=$(PHASES) --out $(PHASE_OUT)/p$$p || status=1; \
	done; \
	$(PYTHON) benches/phase_doc.py doc/phase-sweep.md doc/phase-sweep.png $(PHASE_POWERS:%=$(PHASE_OUT)/p%/spec/phase_sweep/tt/phase_sweep.csv) || status=1; \
	exit $$status

# The trim bench's 30 mismatch samples at tt, outside CI: doc/trim-samples.md and its plot.
TRIM_OUT := build/trim_samples

trim_samples:
	$(SIGNOFF) sim signoff/rfwake.toml trim --corner tt --samples 30 -j 3 --out $(TRIM_OUT)
	$(PYTHON) benches/trim_samples_doc.py $(TRIM_OUT)/spec/values.csv doc/trim-samples.md doc/trim-samples.png

# The model's VOUT and efficiency against input power and load at tt, outside CI: the model bench's
# fit, then model runs. Writes doc/model-curves.md and its plot.
CURVES_OUT := build/model_curves

model_curves: layout model
	$(SIGNOFF) sim signoff/curves/curves.toml model_curves --corner tt --out $(CURVES_OUT)
	$(PYTHON) benches/model_curves_doc.py $(CURVES_OUT)/spec/model_curves/tt/model_curves.csv doc/model-curves.md doc/model-curves.png

clean:
	rm -rf build .pytest_cache

