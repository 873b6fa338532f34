# prowl-wake receiver

PYTHON ?= python3
VENV := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: install demo test pytest signoff

install: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# decode the pattern once at the typical corner
demo: install
	signoff sim signoff/prowl_wake.toml decode --corner tt | tee build/demo.log
	@python3 -m prowl_wake.demo build/signoff/prowl_wake.sim.decode

test: install pytest signoff

pytest: install
	python3 -m pytest -v tests

# every configuration whole; the list of open items is printed either way
signoff: install
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status
