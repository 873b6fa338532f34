# prowl-wake receiver

PYTHON ?= python3
PYTHON_EXE ?= python3
VENV := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: datasheet install demo test pytest layout layout-png signoff decode-ramp ramp-idle idle-long gmin crossings threshold-300 threshold-300-schematic decode-mismatch stimulus model-sweep range-edge

install: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# decode the pattern once at the typical corner
demo: install
	signoff sim signoff/prowl_wake.toml decode --corner tt | tee build/demo.log
	@python3 -m prowl_wake.demo build/signoff/prowl_wake.sim.decode

test: install pytest layout signoff

# draw rx_core from the kit's device generators; Magic exits 0 on a script error, so the GDS is the proof
layout: build/layout/rx_core.gds

build/layout/rx_core.gds: layout/rx_core.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/rx_core.tcl > magic.log 2>&1 < /dev/null; \
		grep -v "^Diagnostic" magic.log | grep -i -A2 "error" && exit 1; test -s rx_core.gds
	@grep "^rx_core:" build/layout/magic.log

# redraw the layout's picture in doc/ with the klayout module of $$PYTHON_EXE
layout-png: layout
	$(PYTHON_EXE) layout/render.py build/layout/rx_core.gds doc/rx_core_layout.png

pytest: install
	python3 -m pytest -v tests

# every configuration whole; the list of open items is printed either way
signoff: install
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

LONG_CORNERS := tt,ss_cold,ff_hot
LONG_JOBS ?= 3

# outside CI: the long runs at the three corners, each a target
#   decode-ramp: decode after a 1 ms supply ramp with the carrier already on
#   ramp-idle:   rest of amp after a 1 ms supply ramp without carrier
#   idle-long:   1 ms of idle after power-up, then the carrier and the pattern
decode-ramp ramp-idle idle-long: install layout
	@bench=$(subst -,_,$@); \
	signoff sim benches/long.toml $$bench --corner $(LONG_CORNERS) -j $(LONG_JOBS) --out build/signoff/$$bench > build/$$bench.log 2>&1; \
	status=$$?; cat build/$$bench.log; exit $$status

# outside CI: the largest coil amplitude that decodes at every corner, one burst a run
RANGE_EDGE_VPK ?= 1.5,1.75,2,2.5,3
range-edge: install layout
	@signoff sim benches/long.toml range_edge --corner $(LONG_CORNERS) --at coil_vpk=$(RANGE_EDGE_VPK) -j $(LONG_JOBS) \
		--out build/signoff/range_edge > build/range_edge.log 2>&1; \
	status=$$?; python3 -m prowl_wake.range_edge build/signoff/range_edge >> build/range_edge.log 2>&1 || status=1; \
	cat build/range_edge.log; exit $$status

# outside CI: gft and operating point at default gmin and at 1e-15, cold and hot,
# then the main loop with the restore active at every corner
gmin: install layout
	@for config in gmin_default gmin_low; do \
		for corner in ss_cold ss_hot; do \
			echo "== $$config gft $$corner"; \
			signoff sim benches/$$config.toml gft --corner $$corner -j 1 --out build/signoff/$${config}_$$corner || true; \
		done; \
		for corner in tt ss_cold ff_hot ss_hot; do \
			echo "== $$config main_active $$corner"; \
			signoff sim benches/$$config.toml main_active --corner $$corner -j 1 --out build/signoff/$${config}_active_$$corner || true; \
		done; \
	done 2>&1 | tee build/gmin.log

# outside CI: each block's shortest bench, and decode, at the crossing corners
CROSSINGS := ss_hot,ff_hot_low,ss_cold_rc_low,ff_hot_rc_high
crossings: install layout
	@signoff sim benches/crossings.toml startup gft gft_restore threshold detector decode \
		--corner $(CROSSINGS) --samples 0 -j 4 --out build/signoff/crossings > build/crossings.log 2>&1; \
	status=$$?; cat build/crossings.log; exit $$status

# outside CI: the threshold error over 300 mismatch samples at tt, as signed off and on the schematic
threshold-300 threshold-300-schematic: install layout
	@run=$(subst -,_,$@); \
	signoff sim signoff/prowl_wake.toml threshold --samples 300 $(if $(findstring schematic,$@),--schematic) -j 4 \
		--out build/signoff/$$run > build/$$run.log 2>&1; \
	status=$$?; cat build/$$run.log; exit $$status

# outside CI: decode at tt over 30 mismatch samples
decode-mismatch: install layout
	@signoff sim benches/mismatch.toml decode --samples 30 -j 4 --out build/signoff/decode_mismatch > build/decode_mismatch.log 2>&1; \
	status=$$?; cat build/decode_mismatch.log; exit $$status

# outside CI: the model's bit errors against index and amplitude, 10^6 bits at each corner, into build/model_sweep
model-sweep: install layout
	@signoff sim benches/model_sweep.toml model_sweep --corner $(LONG_CORNERS) -j $(LONG_JOBS) --out build/signoff/model_sweep > build/model_sweep.log 2>&1; \
	status=$$?; cat build/model_sweep.log; exit $$status

# redraw the datasheet's plots from the CI run, the 300-sample threshold run and the model's sweep
DATASHEET_CI ?= build/signoff/prowl_wake
datasheet: install layout-png
	$(VENV)/bin/pip install --no-cache-dir --quiet -r requirements-datasheet.txt
	python3 -m prowl_wake.datasheet --ci $(DATASHEET_CI) --threshold build/signoff/threshold_300 \
		--sweep build/model_sweep --out doc

# retype the bit stimuli of history and modulated_run after editing benches/stimulus.py
stimulus:
	python3 benches/stimulus.py benches
