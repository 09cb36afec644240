# Syltune

VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PIP_NO_CACHE_DIR := 1
export PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3

CONFIG := signoff/syltune.toml
CORNER ?= tt_027C_1v80

.PHONY: setup test pytest layout routes routes-check routes-diff signoff-runs layout-png model signoff sim noise-devices crossings plots curves devices records-models records-trim records-spread records-linearity records-noise model-records mim-check bank-rc touchstone results clean

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -e '.[test]'
	touch $@

# unit tests, then the whole sign-off
test: setup
	$(MAKE) pytest
	$(MAKE) layout model
	$(MAKE) routes-diff
	$(MAKE) signoff-runs

pytest: setup
	$(PYTHON) -m pytest -v tests

# the drawn cells, into build/layout
layout:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/syltune.tcl

# the routes' capacitance from the macro's extraction, written into spice/
routes: setup layout
	$(PYTHON) scripts/routes.py

# the committed route netlist against one written from the layout as it is now drawn
routes-check: setup layout
	$(MAKE) routes-diff

routes-diff:
	mkdir -p build/routes
	$(PYTHON) scripts/routes.py --out build/routes/syltune_lna_routed.spice
	diff -u spice/syltune_lna_routed.spice build/routes/syltune_lna_routed.spice

# pictures of the drawn cells for doc/
layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py

# the Verilog-A model, compiled for ngspice
model:
	mkdir -p build/model
	openvaf model/syltune_lna.va -o build/model/syltune_lna.osdi

# every configuration in signoff/, the limits files aside
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: setup layout model
	$(MAKE) signoff-runs

signoff-runs:
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# one bench at one corner while designing: make sim BENCH=trim CORNER=ss_085C_1v62_rclow
sim: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0 --out build/sim/$(BENCH)_$(CORNER)

# F-1 by device group on the schematic at one corner, printed into
# build/sim/noise_devices_CORNER/spec/trim/CORNER/command.log
noise-devices: setup
	SYLTUNE_NOISE_DEVICES=1 signoff sim $(CONFIG) trim --corner $(CORNER) --schematic --samples 0 --out build/sim/noise_devices_$(CORNER)

# the extremes that the locked corners leave out, and the board tolerances, outside CI;
# the runs go to build/crossings and their figures into doc/crossings.rst, failures too
JOBS ?= 6
crossings: setup layout model
	rm -rf build/crossings
	status=0; $(PYTHON) scripts/crossings_run.py --jobs $(JOBS) || status=1; \
	  $(PYTHON) scripts/crossings_table.py || status=1; exit $$status

# datasheet curves at typical and the gain peaks at the locked corners, drawn into doc/
curves: setup layout model
	$(PYTHON) -m pip install -q matplotlib
	rm -rf build/curves && mkdir -p build/curves
	signoff sim corners/records.toml curves --corner tt_027C_1v80 --samples 0 --out build/curves/curves_tt
	corners=$$($(PYTHON) -m syltune.corners) || exit 1; \
	for corner in $$corners; do \
	  signoff sim $(CONFIG) sweep --corner $$corner --samples 0 --out build/curves/sweep_$$corner || exit 1; \
	done
	$(PYTHON) scripts/datasheet_plots.py

# device voltages against input level and the largest safe input at the locked corners
# of 1.80 V and 1.98 V, outside CI, into doc/records/device_voltages.txt
DEVICE_CORNERS := tt_027C_1v80 ff_n40C_1v98_rchigh
devices: setup layout model
	rm -rf build/devices
	for corner in $(DEVICE_CORNERS); do \
	  signoff sim corners/records.toml devices --corner $$corner --samples 0 --out build/devices/$$corner || exit 1; \
	done
	mkdir -p doc/records
	gap=; for corner in $(DEVICE_CORNERS); do \
	  printf "$$gap"; cat build/devices/$$corner/spec/devices/$$corner/device_voltages.txt || exit 1; gap='\n\n'; \
	done > doc/records/device_voltages.txt

# long records on the Verilog-A model, outside CI, into doc/records
RECORD_CORNERS := tt_027C_1v80 ss_085C_1v62_rclow ss_n40C_1v62_rchigh ff_n40C_1v98_rchigh \
  ss_027C_1v80_rclow ss_027C_1v80_rchigh ff_027C_1v80_rchigh

records-models: setup layout model
	mkdir -p build/records
	for corner in $(RECORD_CORNERS); do \
	  rm -rf build/records/model_$$corner; \
	  signoff sim corners/records.toml model --corner $$corner --samples 0 --out build/records/model_$$corner || exit 1; \
	  git rev-parse --short HEAD > build/records/model_$$corner/commit.txt; \
	done

records-trim: records-models
	$(PYTHON) scripts/records_trim.py --jobs 2

records-spread: records-models
	$(PYTHON) scripts/records_spread.py --jobs 2

records-linearity: setup layout model
	mkdir -p build/records
	rm -rf build/records/linearity_tt
	signoff sim corners/records.toml linearity --corner tt_027C_1v80 --samples 0 --out build/records/linearity_tt
	$(PYTHON) scripts/records_linearity.py

# trim refusals and moved picks against tester noise at every locked corner, outside CI,
# into doc/records/trim_noise.rst; the runs go to build/trim_noise
records-noise: setup layout model
	rm -rf build/trim_noise
	$(PYTHON) scripts/trim_noise.py --jobs 2

# the package bench and the power bench's start-up on the model at two corners,
# into doc/records/model_checks.rst; the runs go to build/model_checks
MODEL_CHECK_CORNERS := tt_027C_1v80 ff_n40C_1v98_rchigh
model-records: setup layout model
	rm -rf build/model_checks
	for corner in $(MODEL_CHECK_CORNERS); do \
	  signoff sim corners/records.toml model_checks --corner $$corner --samples 0 --out build/model_checks/model_$$corner || exit 1; \
	  signoff sim $(CONFIG) package --corner $$corner --samples 0 --out build/model_checks/package_$$corner || exit 1; \
	done
	$(PYTHON) scripts/records_model.py $(MODEL_CHECK_CORNERS)

# the sweep at every locked corner on the extracted netlist and on the area-only
# MIM netlist, into doc/records/mim_area.rst; a failed run or a missing figure fails
mim-check: setup layout model
	rm -rf build/mim_check
	$(PYTHON) scripts/mim_area.py run --jobs 3
	$(PYTHON) scripts/mim_area.py record

# both banks on Magic's RC extraction at the core configuration's corners, outside CI,
# into doc/records/bank_rc.rst; the runs go to build/bank_rc
BANK_CELLS := syltune_gsbank syltune_dbank
bank-rc: setup layout
	rm -rf build/bank_rc
	for cell in $(BANK_CELLS); do \
	  magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/extract_rc.tcl $$cell || exit 1; \
	done
	$(PYTHON) scripts/bank_rc.py --jobs 2

# Touchstone files of every code at the locked corners, with noise parameters at
# typical, into build/touchstone, outside CI. NETLIST=flat simulates the whole
# macro's flat extraction, build/extracted/syltune_lna.spice, and fails while it is
# missing; NETLIST=leaves simulates the leaf extractions under spice/syltune_lna.spice.
# TOUCHSTONE_CORNERS narrows the corners: make touchstone TOUCHSTONE_CORNERS=tt_027C_1v80
NETLIST ?= flat
TOUCHSTONE_CORNERS ?=
touchstone: setup layout
	rm -rf build/touchstone
	corners="$(TOUCHSTONE_CORNERS)"; [ -n "$$corners" ] || corners=$$($(PYTHON) -m syltune.corners) || exit 1; \
	mkdir -p build/touchstone; \
	config=corners/records.toml; [ "$(NETLIST)" = flat ] && config=corners/touchstone.toml; \
	for corner in $$corners; do \
	  start=$$(date +%s); \
	  signoff sim $$config touchstone_$(NETLIST) --corner $$corner --samples 0 -j 1 \
	    --out build/touchstone/runs/$$corner || exit 1; \
	  files=$$(ls build/touchstone/runs/$$corner/spec/touchstone_$(NETLIST)/$$corner/*.s2p 2>/dev/null | wc -l); \
	  [ "$$files" -eq 16 ] || { echo "touchstone: $$corner gave $$files files, expected 16"; exit 1; }; \
	  cp build/touchstone/runs/$$corner/spec/touchstone_$(NETLIST)/$$corner/*.s2p build/touchstone/ || exit 1; \
	  echo "touchstone: $$corner took $$(( $$(date +%s) - start )) s"; \
	done

# the results tables of README.md and doc/datasheet.rst, from the reports in build/signoff.
# Set RUN_TREE to the git tree that ran the sign-off when its reports were copied from elsewhere.
RUN_TREE ?= .
results: setup
	$(PYTHON) scripts/results.py --tree $(RUN_TREE)

plots: setup
	$(PYTHON) -m pip install -q matplotlib
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build spec
