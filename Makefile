# linphaseshaper

CONFIG := signoff/linphaseshaper.toml
CORNER ?= tt
BENCH ?= main
PYTHON ?= python3

.PHONY: all sim check test layout signoff plots records crossings clean power datasheet-runs \
	model-runs model-temperature model-linearity \
	trim-compare

# whole chain at one corner: trim, lock, 12 fC pulse
all:
	signoff sim $(CONFIG) main --corner $(CORNER) --samples 0

# one bench at one corner
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

test:
	$(PYTHON) -m pytest -q tests

# drawn blocks, from their Magic scripts
layout:
	$(MAKE) -f layout/Makefile layout

# whole chain, then each drawn block alone
signoff: layout
	signoff run $(CONFIG)
	signoff run signoff/master_int.toml
	signoff run signoff/biquad1.toml

check: test signoff

plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build

# block benches at crossed corners, outside CI
CROSSED := slow_cold_3v6,fast_hot_3v0,slow_fast_passives,fast_slow_passives
crossings:
	signoff sim signoff/crossings.toml regulator csa_loop cmfb_loop gm_unit tuning_loop startup --corner $(CROSSED) --samples 0 -j 4 --out build/crossings

# recorded locked runs at tt: master offset, reference DC at both ends
records:
	LOCKED_MASTER_OFFSET=5e-3 signoff sim $(CONFIG) locked --corner tt --samples 0 --out build/records/offset
	LOCKED_REFERENCE_DC=0.45 signoff sim $(CONFIG) locked --corner tt --samples 0 --out build/records/ref045
	LOCKED_REFERENCE_DC=0.8 signoff sim $(CONFIG) locked --corner tt --samples 0 --out build/records/ref080

# AC against transient trim search, every corner and mismatch sample of f3db_mismatch
# The record prints codes only, so signoff lists the locked rows as not measured
# and exits non-zero. Read the codes in build/records/trim.log.
trim-compare:
	mkdir -p build/records
	-LOCKED_TRIM_RECORD=1 signoff sim $(CONFIG) locked --corner tt,slow_cold,fast_hot --samples 10 -j 2 \
		--out build/records/trim > build/records/trim.log 2>&1
	grep "^locked" build/records/trim.log

# power by block at tt, from current probes in a bench-only copy of the top
power:
	POWER_BY_BLOCK=1 signoff sim $(CONFIG) locked --corner tt --samples 0 --out build/records/power

# runs that the datasheet and its plots are read from
datasheet-runs:
	signoff sim $(CONFIG) main locked enc linearity --corner tt,slow_cold,fast_hot --samples 0 -j 3 --out build/datasheet

# model against the transistors at every corner, for the datasheet
MODEL_CORNERS := tt,slow_cold,fast_hot
model-runs:
	signoff sim $(CONFIG) model --corner $(MODEL_CORNERS) --samples 0 -j 3 --out build/model

# model records over 10 to 70 C and over 0.5 to 12 fC, at every corner of the model runs
model-temperature:
	$(PYTHON) -m model.records temperature build/model build/records/temperature

model-linearity:
	$(PYTHON) -m model.records linearity build/model build/records/linearity
