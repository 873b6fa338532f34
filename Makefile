# prowl-wake receiver

PYTHON ?= python3
VENV := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: install demo test pytest signoff decode-ramp idle-long ramp-idle gmin history-stimulus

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

LONG_CORNERS := tt ss_cold ff_hot

# outside CI: decode after a 1 ms supply ramp with the carrier already on
decode-ramp: install
	@status=0; for corner in $(LONG_CORNERS); do \
		echo "== decode_ramp $$corner"; \
		signoff sim benches/long.toml decode_ramp --corner $$corner -j 1 --out build/signoff/decode_ramp_$$corner \
			> build/decode_ramp_$$corner.log 2>&1 || status=1; \
		cat build/decode_ramp_$$corner.log; \
	done; exit $$status

# outside CI: rest of amp after a 1 ms supply ramp without carrier
ramp-idle: install
	@status=0; for corner in $(LONG_CORNERS); do \
		echo "== ramp_idle $$corner"; \
		signoff sim benches/long.toml ramp_idle --corner $$corner -j 1 --out build/signoff/ramp_idle_$$corner \
			> build/ramp_idle_$$corner.log 2>&1 || status=1; \
		cat build/ramp_idle_$$corner.log; \
	done; exit $$status

# outside CI: 1 ms of idle after power-up, then the carrier and the pattern
idle-long: install
	@status=0; for corner in $(LONG_CORNERS); do \
		echo "== idle_long $$corner"; \
		signoff sim benches/long.toml idle_long --corner $$corner -j 1 --out build/signoff/idle_long_$$corner \
			> build/idle_long_$$corner.log 2>&1 || status=1; \
		cat build/idle_long_$$corner.log; \
	done; exit $$status

# outside CI: gft and operating point at default gmin and at 1e-15, cold and hot
gmin: install
	@for config in gmin_default gmin_low; do for corner in ss_cold ss_hot; do \
		echo "== $$config $$corner"; \
		signoff sim benches/$$config.toml gft --corner $$corner --out build/signoff/$${config}_$$corner || true; \
	done; done 2>&1 | tee build/gmin.log

# retype the history bench's stimulus after editing benches/stimulus.py
history-stimulus:
	python3 benches/stimulus.py benches/history_stimulus.spice
