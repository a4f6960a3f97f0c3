PYTHON ?= python3
PYTHON_EXE ?= python3
VENV := .venv
comma := ,
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sparam noise wake rewake upset supply startup compression range model
CROSSINGS := ss_cold_low_passives,ff_hot_low_supply,ff_hot_high_passives,ss_cold_high_supply
RUN ?= build/signoff/ibawave
RUN_COMMAND ?=
JOBS ?= $(shell nproc)

.PHONY: all venv typical test gds check layout-picture review blocks datasheet results crossings twotone clean

all: typical

venv: $(VENV)/.ready

$(VENV)/.ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# the drawing comes first, because the configuration's layout key needs it. the benches run on the
# schematic core here, since a transient on the extracted core takes some 20 minutes; make check runs
# them on the extracted core
typical: venv gds
	signoff sim signoff/ibawave.toml $(BENCHES) --corner tt --schematic --samples 0 -j $(JOBS) --out build/signoff/typical

test: venv
	$(VENV)/bin/python -m pytest tests -q

gds:
	mkdir -p build/gds
	$(PYTHON_EXE) layout/lna_core.py

check: test gds
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

layout-picture: gds
	$(PYTHON_EXE) layout/picture.py build/gds/lna_core.gds

review: venv
	@for bench in op loop caps contributions wake_high; do signoff sim benches/review/review.toml $$bench --corner tt || exit 1; done
	@for bench in stages wake_levels; do signoff sim benches/review/review.toml $$bench --corner tt,ss,ff || exit 1; done

blocks: venv
	@for corner in tt ss ff; do for bench in lna_ref_block lna_buffer_block lna_bias_levels; do signoff sim benches/review/review.toml $$bench --corner $$corner || exit 1; done; done

# a run other than a whole signoff run names its command in RUN_COMMAND
datasheet: venv
	$(VENV)/bin/python -m ibawave.datasheet $(RUN) $(if $(RUN_COMMAND),--command "$(RUN_COMMAND)")

results: datasheet
	signoff sim signoff/ibawave.toml range --corner tt,ff --samples 0 --out build/signoff/low_range
	$(VENV)/bin/python -m ibawave.results --into README.md low_range build/signoff/low_range/spec/values.csv tt ff
	$(VENV)/bin/python -m ibawave.wiring --into doc/lna_core.md build/signoff/lna_core/netlists/lna_core.spice
	$(VENV)/bin/python -m ibawave.characterise --record build/signoff/ibawave doc/model.md

# a row missed at a crossing makes signoff sim exit non-zero, and a spread over its goal makes signoff run exit
# non-zero; the tables record both, so make carries on
crossings: venv gds
	-signoff sim benches/crossings/crossings.toml sparam noise wake rewake upset supply startup compression range loops --corner $(CROSSINGS) --samples 0 --out build/signoff/crossings
	-signoff run benches/crossings/spread.toml --only spec,goals --out build/signoff/spread
	$(VENV)/bin/python -m ibawave.results --into doc/crossings.md crossings build/signoff/crossings/spec/values.csv $(subst $(comma), ,$(CROSSINGS))
	$(VENV)/bin/python -m ibawave.results --into doc/crossings.md spread --spread s21_mid_crossings s21_mid_top_crossings build/signoff/spread/spec/values.csv

# the two-tone record stays outside CI, because its transient takes about 6 minutes a corner; the model bench
# runs beside it, so that the record can set the model's IIP3 beside the transistors'. a corner whose
# measurement fails makes signoff sim exit non-zero, and the record says why, so make carries on
TWOTONE := signoff sim benches/twotone/twotone.toml twotone model --corner tt,ss --samples 0 -j 2 --out build/signoff/twotone

twotone: venv
	-$(TWOTONE)
	$(VENV)/bin/python -m ibawave.twotone_record "$(TWOTONE)"

clean:
	rm -rf build spec
