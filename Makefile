# Moivo: benches at the typical corner, the layout, the tests, and sign-off.

# Python packages go into a virtual environment of our own, so a fresh machine needs only python3
# with its venv module. Its bin comes first on PATH, because the sign-off posts call python3.
VENV := build/venv
PYTHON := $(VENV)/bin/python
PYTHON_PACKAGES := numpy pytest matplotlib klayout
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_CELLS := moivo_cap moivo_res moivo_qbias moivo_int moivo_core
LAYOUTS := $(LAYOUT_CELLS:%=build/layout/%.gds)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac codes noise thd_a thd_b supply startup stability
MODELS := $(patsubst model/%.va,build/model/%.osdi,$(wildcard model/*.va))

.PHONY: all venv model benches layout rules picture datasheet test pytest signoff crossings mismatch \
	thd_amplitude clean core_gds sweeps records noise_density group_delay supply_codes supply_op \
	supply_settle rated_inputs

all: model benches

venv: $(VENV)/ready

$(VENV)/ready:
	@mkdir -p build
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PYTHON_PACKAGES)
	@touch $@

# Verilog-A model, one module a block, loaded by [spice] osdi in signoff/moivo.toml
model: $(MODELS)

build/model/%.osdi: model/%.va
	@mkdir -p build/model
	openvaf $< -o $@

# one bench at a time at tt, no mismatch; signoff leaves the table of each run
benches: model layout venv
	@scripts/benches.sh $(BENCHES)

# Magic draws every cell, then the implant layers that its GDS lacks on rhigh are added
layout: venv
	@mkdir -p build/layout
	@rm -f build/layout/*.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/moivo_core.tcl < /dev/null > build/layout/magic.log 2>&1 \
		|| { tail -n 20 build/layout/magic.log; exit 1; }
	@for gds in $(LAYOUTS); do \
		[ -s $$gds ] || { echo "magic wrote no $$gds (build/layout/magic.log)"; exit 1; }; \
	done
	$(PYTHON) layout/add_rhigh_layers.py $(LAYOUTS)

# LU.b and the wide-metal spaces, measured on our own
rules: layout
	$(PYTHON) scripts/kit_rules.py $(LAYOUTS)

picture: layout
	$(PYTHON) doc/layout_png.py $(LAYOUTS) --out doc/moivo_layout.png

# doc/datasheet.rst, its plots and the README's results, from the last signoff run and the records
datasheet: venv
	$(PYTHON) doc/datasheet.py build/signoff

test: pytest rules signoff
	@echo "== signoff/pending"
	@cat signoff/pending

pytest: venv
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: layout model venv
	@mkdir -p build
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
		tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -q "^SIGNOFF \(PASS\|OPEN\)" || status=1; \
	done; exit $$status

# records too long for CI; a missed row still prints every table, then fails the target

CROSSINGS := slow_cold_high,fast_hot_low,slow_hot_low,fast_cold_high,slow_passives_low,fast_passives_high
CROSSING_BENCHES := gm_id integ gm3r1 pool_block dac_leak stability startup ac codes

crossings: core_gds
	@status=0; \
	signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
		--out build/crossings || status=$$?; \
	cat build/crossings/spec/table.md; \
	$(PYTHON) -m measure corners build/crossings/spec/ac f0_a_hz f0_b_hz q_a q_b shape_db || status=1; \
	$(PYTHON) -m measure corners build/crossings/spec/codes span_a span_b q_every_code_min \
		q_every_code_max shape_worst_db || status=1; \
	exit $$status

# LP distortion against amplitude and frequency on the model fitted at each corner, spot checks on
# the transistors at tt
thd_amplitude: model layout venv
	signoff sim signoff/moivo.toml model --corner tt,slow_cold,fast_hot --samples 0 -j 3 \
		--out build/thd_model
	$(PYTHON) -m measure thd_records build/thd_model --out doc/records/thd_amplitude.csv -j 4

mismatch: core_gds
	@start=$$(date +%s); revision=$$(git rev-parse --short HEAD); status=0; \
	signoff sim signoff/moivo.toml ac --corner tt --samples 100 -j $(JOBS) --out build/mismatch \
		|| status=$$?; \
	$(PYTHON) -m measure samples build/mismatch/spec/ac f0_a_hz f0_b_hz q_a q_b shape_db \
		--csv doc/records/mismatch.csv || status=1; \
	$(WALL_TIME); exit $$status

# Long records from sweeps/records.toml. Each writes its CSV even when a run or a point fails,
# leaves the failed values empty, lists them, and then fails the target.

RECORDS := sweeps/records.toml
RECORD_CORNERS := tt,slow_cold,fast_hot
JOBS ?= 4
WALL_TIME = echo "wall time $$(( $$(date +%s) - start )) s at $$revision"

core_gds: venv
	@[ -s build/layout/moivo_core.gds ] || { echo "build/layout/moivo_core.gds is missing, run make layout"; exit 1; }

sweeps: core_gds
	@start=$$(date +%s); revision=$$(git rev-parse --short HEAD); status=0; \
	signoff sim $(RECORDS) sweep --corner $(RECORD_CORNERS) --samples 0 --at fcode=0,1,2,3,4,5,6,7 \
		-j $(JOBS) --out build/sweeps || status=$$?; \
	$(PYTHON) -m measure sweeps build/sweeps/spec/sweep --corners $(RECORD_CORNERS) \
		--csv doc/records/sweeps.csv || status=1; \
	$(WALL_TIME); exit $$status

records: noise_density group_delay supply_codes

# F = 4 gives the densities and F = 7 the integrated LP noise at the top codes
noise_density: core_gds
	@start=$$(date +%s); revision=$$(git rev-parse --short HEAD); status=0; \
	signoff sim $(RECORDS) noise_density --corner $(RECORD_CORNERS) --samples 0 --at fcode=4,7 \
		-j $(JOBS) --out build/noise_density || status=$$?; \
	$(PYTHON) -m measure noise_density build/noise_density/spec/noise_density \
		--corners $(RECORD_CORNERS) --fcode 4 --csv doc/records/noise.csv || status=1; \
	$(PYTHON) -m measure noise_top build/noise_density/spec/noise_density \
		--corners $(RECORD_CORNERS) --fcode 7 --csv doc/records/noise_top.csv || status=1; \
	$(WALL_TIME); exit $$status

group_delay: core_gds
	@start=$$(date +%s); revision=$$(git rev-parse --short HEAD); status=0; \
	signoff sim $(RECORDS) group_delay --corner $(RECORD_CORNERS) --samples 0 -j $(JOBS) \
		--out build/group_delay || status=$$?; \
	$(PYTHON) -m measure group_delay build/group_delay/spec/group_delay \
		--corners $(RECORD_CORNERS) --csv doc/records/group_delay.csv || status=1; \
	$(WALL_TIME); exit $$status

supply_codes: core_gds
	@start=$$(date +%s); revision=$$(git rev-parse --short HEAD); status=0; \
	signoff sim $(RECORDS) supply_codes --corner tt --samples 0 --at fcode=0,1,2,3,4,5,6,7 \
		--at qcode=1,7 -j $(JOBS) --out build/supply_codes || status=$$?; \
	$(PYTHON) -m measure supply_codes build/supply_codes/spec/supply_codes --corners tt \
		--qcodes 1,7 --csv doc/records/supply_codes.csv || status=1; \
	$(WALL_TIME); exit $$status

# Bench supply reads its window 200 to 300 us after PD is released. supply_op gives the operating
# point at the same codes, and supply_settle follows the wake to 2 ms where the two disagree.
supply_op: core_gds
	@start=$$(date +%s); revision=$$(git rev-parse --short HEAD); status=0; \
	signoff sim $(RECORDS) supply_op --corner tt --samples 0 --at fcode=0,1,2,3,4,5,6,7 \
		--at qcode=1,7 -j $(JOBS) --out build/supply_op || status=$$?; \
	$(PYTHON) -m measure supply_codes build/supply_op/spec/supply_op --corners tt \
		--qcodes 1,7 --csv doc/records/supply_codes_op.csv || status=1; \
	$(WALL_TIME); exit $$status

supply_settle: core_gds
	@start=$$(date +%s); revision=$$(git rev-parse --short HEAD); status=0; \
	signoff sim $(RECORDS) supply_settle --corner tt --samples 0 --at range=0,1 --at fcode=0,7 \
		--at qcode=7 -j $(JOBS) --out build/supply_settle || status=$$?; \
	$(WALL_TIME); exit $$status

clean:
	rm -rf build

# Input at which LP and BP THD reach -40 dBc, range A, F = 4, at Q codes 0, 1 and 7 from f0/10 to
# 3 f0, two transients a point
RATED_JOBS ?= 2
rated_inputs: core_gds
	@start=$$(date +%s); revision=$$(git rev-parse --short HEAD); status=0; \
	signoff sim $(RECORDS) rated_sweep --corner $(RECORD_CORNERS) --samples 0 --at qcode=0,1,7 \
		--at ratio=0.1,0.2,0.333,0.5,0.8,1,1.25,2,3 -j $(RATED_JOBS) --out build/rated_inputs \
		|| status=$$?; \
	$(PYTHON) -m measure rated_inputs build/rated_inputs/spec/rated_sweep --corners $(RECORD_CORNERS) \
		--csv doc/records/rated_inputs.csv || status=1; \
	$(WALL_TIME); exit $$status
