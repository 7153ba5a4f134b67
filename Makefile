PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
BUILD := build
CELLS := $(shell sed -n 's/^cells = \[\(.*\)\]/\1/p' signoff/primitives.toml | tr -d '",')
RING_CELLS := ring_ptap ring_ntap
RESISTOR_CELLS := $(filter res_%,$(CELLS))
comma := ,
TRANSISTOR_CELLS := $(filter-out $(RING_CELLS),$(CELLS))
BLOCK_CELLS := $(shell sed -n 's/^cells = \[\(.*\)\]/\1/p' signoff/ramp_blocks.toml | tr -d '",')
LOGIC_CELLS := $(filter ramp_inv% ramp_nand% ramp_nor% ramp_and% ramp_delay,$(BLOCK_CELLS))

.PHONY: all setup gds test unit signoff hand doc doc-ramp doc-blocks reference check-rings check-row-taps check-implants check-cuts check-ring-ports check-resistors rings row-taps implants cuts ring-ports resistors clean

all: setup gds

# SET-UP
setup: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(PY) -m pip install --quiet --no-cache-dir -e '.[test]'
	touch $@

# LAYOUTS AND NETLISTS
gds: setup
	$(PY) -m clampedramp.build $(BUILD)
	$(PY) -m clampedramp.ramp.schematic $(BUILD)/spice/ramp.spice
	$(PY) -m clampedramp.ramp.cells $(BUILD)

# TESTS
test: unit rings row-taps implants cuts ring-ports resistors signoff hand

unit: setup
	$(PY) -m pytest -q

rings: gds
	@for cell in $(CELLS) $(filter-out $(LOGIC_CELLS),$(BLOCK_CELLS)); do $(MAKE) --no-print-directory check-rings CELL=$$cell || exit 1; done

# The logic cells abut in rows on shared rails, so they have taps under
# their rails in place of rings.
row-taps: gds
	@for cell in $(LOGIC_CELLS); do $(MAKE) --no-print-directory check-row-taps CELL=$$cell || exit 1; done

implants: gds
	@for cell in $(CELLS) $(BLOCK_CELLS); do $(MAKE) --no-print-directory check-implants CELL=$$cell || exit 1; done

cuts: gds
	@for cell in $(CELLS) $(BLOCK_CELLS); do $(MAKE) --no-print-directory check-cuts CELL=$$cell || exit 1; done

ring-ports: gds
	@for cell in $(RING_CELLS); do $(MAKE) --no-print-directory check-ring-ports CELL=$$cell || exit 1; done

resistors: gds
	@for cell in $(RESISTOR_CELLS); do $(MAKE) --no-print-directory check-resistors CELL=$$cell || exit 1; done

signoff: gds
	signoff run signoff/primitives.toml
	signoff run signoff/ramp.toml
	signoff run signoff/ramp_crossings.toml
	signoff run signoff/ramp_blocks.toml

# CHARACTERISATION AGAINST HAND CALCULATIONS
VALUES := $(BUILD)/signoff/primitives/spec/values.csv
RAMP_VALUES := $(BUILD)/signoff/ramp/spec/values.csv
SETTLE_RUNS := $(BUILD)/signoff/ramp/spec/settle
RAMP_COMMAND := signoff run signoff/ramp.toml

hand:
	$(PY) -m clampedramp.datasheet $(VALUES)

doc: doc-ramp doc-blocks
	$(PY) -m clampedramp.datasheet $(VALUES) --doc doc/primitives.md

doc-ramp:
	$(PY) -m clampedramp.ramp.tables $(RAMP_VALUES) --doc doc/ramp_schematic.md --own signoff/ramp.toml --command "$(RAMP_COMMAND)"
	$(PY) -m clampedramp.ramp.settling --doc doc/ramp_schematic.md $(foreach corner,tt ss_cold ff_hot,$(SETTLE_RUNS)/$(corner)_extra_ns_0)
	$(PY) -m clampedramp.ramp.openings --doc doc/ramp_schematic.md $(foreach corner,tt ss_cold ff_hot,$(foreach delay,0 2,$(SETTLE_RUNS)/$(corner)_extra_ns_$(delay)))
	$(PY) -m clampedramp.ramp.margins --run $(BUILD)/signoff/ramp --doc doc/ramp_schematic.md
	$(PY) -m clampedramp.ramp.tables $(BUILD)/signoff/ramp_crossings/spec/values.csv --doc doc/ramp_crossings.md \
		--limits signoff/ramp_crossings.limits.toml --command "signoff run signoff/ramp_crossings.toml"

# The schematic run of the blocks' benches sits beside signoff's extracted run.
BLOCKS_SCHEMATIC := $(BUILD)/blocks_schematic
BLOCK_ROWS := tap_rise tap_fall hs_lead sink_off cmp_falling cmp_rising cmp_supply gm_offset_span gm_gain
doc-blocks:
	rm -rf $(BLOCKS_SCHEMATIC)
	signoff sim signoff/ramp_blocks.toml logic_delay --schematic --out $(BLOCKS_SCHEMATIC)/logic
	signoff sim signoff/ramp_blocks.toml comparator_delay --schematic --out $(BLOCKS_SCHEMATIC)/comparator
	signoff sim signoff/ramp_blocks.toml gm_dc --schematic --out $(BLOCKS_SCHEMATIC)/gm
	$(PY) -m clampedramp.ramp.blocks --run $(BUILD)/signoff/ramp_blocks --netlists $(BUILD)/spice --schematic $(foreach bench,logic comparator gm,$(BLOCKS_SCHEMATIC)/$(bench)/spec/values.csv) --cells $(BLOCK_CELLS) --rows $(BLOCK_ROWS)

# BENCHES AGAINST A FINER STEP
# Not part of make test: the reference runs take about two hours of CPU. The
# reference takes a 0.05 ns maximum step at reltol 1e-4. signoff sim exits
# non-zero where a row is missed, so only a missing table stops here.
REFERENCE := $(BUILD)/reference
FINER := --at max_step_ns=0.05 --at reltol=1e-4
REFERENCE_SAMPLES := 2

define reference_pair
	signoff sim signoff/ramp.toml $(1) --schematic $(2) --out $(REFERENCE)/$(3) || test -s $(REFERENCE)/$(3)/spec/values.csv
	signoff sim signoff/ramp.toml $(1) --schematic $(2) $(FINER) --out $(REFERENCE)/$(3)_fine || test -s $(REFERENCE)/$(3)_fine/spec/values.csv
endef

# Monte Carlo sample 31 let single valleys jump at reltol 5e-4. Its deck is
# taken from the last signoff run, because signoff sim reaches a sample only
# by running every one before it.
JUMPED := tt_extra_ns_0_sample_31
JUMPED_FINE := $(REFERENCE)/jumped_fine/spec/settle/$(subst _sample,_max_step_ns_0.05_reltol_0.0001_sample,$(JUMPED))

reference: gds
	test -s $(SETTLE_RUNS)/$(JUMPED)/post.log
	$(call reference_pair,settle,--samples 0 --corner ss_cold$(comma)ff_hot --at extra_ns=0$(comma)2,settle)
	$(call reference_pair,settle,--samples 0 --corner tt --at extra_ns=2,settle_tt)
	$(call reference_pair,settle,--samples $(REFERENCE_SAMPLES) --corner tt --at extra_ns=0,settle_samples)
	$(call reference_pair,conventional,--samples 0 --corner tt$(comma)ss_cold$(comma)ff_hot,conventional)
	rm -rf $(REFERENCE)/jumped $(REFERENCE)/jumped_fine
	mkdir -p $(REFERENCE)/jumped/spec/settle $(JUMPED_FINE)
	cp -r $(SETTLE_RUNS)/$(JUMPED) $(REFERENCE)/jumped/spec/settle/
	cp $(SETTLE_RUNS)/$(JUMPED)/run.sp $(SETTLE_RUNS)/$(JUMPED)/cells.spice $(JUMPED_FINE)/
	sed -i 's/^\.end$$/.param max_step_ns=0.05\n.param reltol=1e-4\n.end/' $(JUMPED_FINE)/run.sp
	cd $(JUMPED_FINE) && SPICE_USERINIT_DIR=$(abspath $(BUILD)/signoff/ramp/spice) ngspice -b run.sp > run.log
	$(PY) -m clampedramp.ramp.measure settle $(JUMPED_FINE) > $(JUMPED_FINE)/post.log
	$(PY) -m clampedramp.ramp.reference $(foreach run,settle settle_tt settle_samples conventional jumped,--bench $(REFERENCE)/$(run) --fine $(REFERENCE)/$(run)_fine) \
		--doc doc/ramp_schematic.md

# COST OF THE RAMP'S BENCHES
# Not part of make test: it times nine schematic runs, one at a time.
.PHONY: cost
cost: gds
	$(PY) -m clampedramp.ramp.cost

# PROJECTION OF THE EXTRACTED RAMP
# Not part of make test: it times two settle runs at once, the schematic's and
# one with every primitive that has a layout in its RC extraction. It reads the
# layouts of the last make, and runs the settle deck as committed at HEAD.
PROJECTION := $(BUILD)/projection
.PHONY: projection
projection: setup
	$(PY) -m clampedramp.ramp.schematic $(PROJECTION)/ramp.spice
	git show HEAD:benches/settle.sp > $(PROJECTION)/settle.sp
	$(PY) -m clampedramp.ramp.projection prepare $(PROJECTION)
	signoff extract $(PROJECTION)/extract.toml --out $(PROJECTION)/extract --to $(PROJECTION)/extracted
	$(PY) -m clampedramp.ramp.projection netlist $(PROJECTION)
	uptime
	$(PY) -m clampedramp.ramp.projection run $(PROJECTION)
	uptime

# SIZING STUDY
# Not part of make test. Optuna asks for trials until the journal in
# $(STUDY) holds the count of ramp/study.toml (another worker joins by running
# the same command on the same folder), and the best feasible point is written
# into ramp/sizing.toml. signoff then runs the ramp's configuration whole on
# that point: every row at its corners, delays and Monte Carlo samples, and
# the planted faults. It exits non-zero while rows are open, so only a
# missing table stops here.
STUDY := $(BUILD)/study
.PHONY: size
size: gds
	$(PY) -m clampedramp.ramp.study run --out $(STUDY)
	$(PY) -m clampedramp.ramp.study choose --out $(STUDY)
	$(MAKE) --no-print-directory gds
	$(RAMP_COMMAND) || test -s $(RAMP_VALUES)
	$(PY) -m clampedramp.ramp.study doc --out $(STUDY) --values $(RAMP_VALUES)

# SUPPLY CURRENT BY SUB-BLOCK
# Not part of make test: the split run took 290 s against 41 s for the settle
# run at ff_hot, with seven times the Newton iterations, because every 0 V
# source adds a branch current that ngspice must converge, some of only a few
# nA. signoff sim exits non-zero where a row is missed, so only a missing run
# stops here.
SUPPLY := $(BUILD)/supply
SUPPLY_RUN := $(SUPPLY)/spec/settle/ff_hot_extra_ns_0.0
.PHONY: supply
supply: gds
	rm -rf $(SUPPLY)
	signoff sim signoff/ramp.toml settle --schematic --samples 0 --corner ff_hot --at extra_ns=0 -j 1 --out $(SUPPLY) || test -s $(SUPPLY_RUN)/settle.txt
	$(PY) -m clampedramp.ramp.supply $(SUPPLY_RUN) --out $(SUPPLY)/split --doc doc/ramp_schematic.md

# OWN CHECKS
check-rings:
	@test -n "$(CELL)" || { echo "give CELL=name"; exit 2; }
	$(PY) -m clampedramp.checks.rings $(BUILD)/gds/$(CELL).gds $(CELL)

check-row-taps:
	@test -n "$(CELL)" || { echo "give CELL=name"; exit 2; }
	$(PY) -m clampedramp.checks.rings --row $(BUILD)/gds/$(CELL).gds $(CELL)

check-implants:
	@test -n "$(CELL)" || { echo "give CELL=name"; exit 2; }
	$(PY) -m clampedramp.checks.implants $(BUILD)/gds/$(CELL).gds $(CELL)

check-cuts:
	@test -n "$(CELL)" || { echo "give CELL=name"; exit 2; }
	$(PY) -m clampedramp.checks.cuts $(BUILD)/gds/$(CELL).gds $(CELL)

check-ring-ports:
	@test -n "$(CELL)" || { echo "give CELL=name"; exit 2; }
	signoff extract signoff/primitives.toml $(CELL)
	$(PY) -m clampedramp.checks.ports $(BUILD)/spice/$(CELL).spice $(BUILD)/extracted/$(CELL).spice

check-resistors:
	@test -n "$(CELL)" || { echo "give CELL=name"; exit 2; }
	signoff extract signoff/primitives.toml $(CELL)
	$(PY) -m clampedramp.checks.resistors $(BUILD)/spice/$(CELL).spice $(BUILD)/extracted/$(CELL).spice

clean:
	rm -rf $(BUILD)
