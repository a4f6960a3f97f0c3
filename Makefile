PYTHON ?= python3
VENV := .venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sparam noise wake rewake upset supply startup

.PHONY: all venv typical test check review blocks clean

all: typical

venv: $(VENV)/.ready

$(VENV)/.ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

typical: venv
	@for bench in $(BENCHES); do signoff sim signoff/ibawave.toml $$bench --corner tt || exit 1; done

test: venv
	$(VENV)/bin/python -m pytest tests -q

check: test
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

review: venv
	@for bench in op loop contributions wake_high; do signoff sim benches/review/review.toml $$bench --corner tt || exit 1; done

blocks: venv
	@for corner in tt ss ff; do for bench in lna_ref_block lna_buffer_block; do signoff sim benches/review/review.toml $$bench --corner $$corner || exit 1; done; done

clean:
	rm -rf build spec
