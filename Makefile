# prowl-wake receiver

PYTHON ?= python3
VENV := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: install demo test pytest signoff decode-ramp gmin stimulus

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

# outside CI: decode after a 1 ms supply ramp with the carrier already on
decode-ramp: install
	signoff sim benches/long.toml decode_ramp --corner tt --out build/signoff/decode_ramp_tt | tee build/decode_ramp_tt.log

# outside CI: gft and operating point at default gmin and at 1e-15, cold and hot
gmin: install
	@for config in gmin_default gmin_low; do for corner in ss_cold ss_hot; do \
		echo "== $$config $$corner"; \
		signoff sim benches/$$config.toml gft --corner $$corner --out build/signoff/$${config}_$$corner || true; \
	done; done 2>&1 | tee build/gmin.log

# retype the bit stimuli of history and modulated_run after editing benches/stimulus.py
stimulus:
	python3 benches/stimulus.py benches
