# linphaseshaper

CONFIG := signoff/linphaseshaper.toml
CORNER ?= tt
BENCH ?= main
PYTHON ?= python3

.PHONY: all sim check test signoff plots records clean

# whole chain at one corner: trim, lock, 12 fC pulse
all:
	signoff sim $(CONFIG) main --corner $(CORNER) --samples 0

# one bench at one corner
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

check: test signoff

plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build

# recorded locked runs at tt: master offset, reference DC at both ends
records:
	LOCKED_MASTER_OFFSET=5e-3 signoff sim $(CONFIG) locked --corner tt --samples 0 --out build/records/offset
	LOCKED_REFERENCE_DC=0.45 signoff sim $(CONFIG) locked --corner tt --samples 0 --out build/records/ref045
	LOCKED_REFERENCE_DC=0.8 signoff sim $(CONFIG) locked --corner tt --samples 0 --out build/records/ref080
