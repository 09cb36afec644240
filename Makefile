# Syltune

VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PIP_NO_CACHE_DIR := 1
export PDK_ROOT ?= /opt/pdk

CONFIG := signoff/syltune.toml
CORNER ?= tt_027C_1v80

.PHONY: setup test pytest signoff sim noise-devices plots clean

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -e '.[test]'
	touch $@

# unit tests, then the whole sign-off
test: setup
	$(MAKE) pytest
	$(MAKE) signoff

pytest: setup
	$(PYTHON) -m pytest -v tests

signoff: setup
	signoff run $(CONFIG)

# one bench at one corner while designing: make sim BENCH=trim CORNER=ss_085C_1v62_rclow
sim: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0 --out build/sim/$(BENCH)_$(CORNER)

# F-1 by device group on the schematic at one corner, printed into
# build/sim/noise_devices_CORNER/spec/trim/CORNER/command.log
noise-devices: setup
	SYLTUNE_NOISE_DEVICES=1 signoff sim $(CONFIG) trim --corner $(CORNER) --schematic --samples 0 --out build/sim/noise_devices_$(CORNER)

plots: setup
	$(PYTHON) -m pip install -q matplotlib
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build spec
