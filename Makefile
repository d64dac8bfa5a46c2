# linphaseshaper

CONFIG := signoff/linphaseshaper.toml
CORNER ?= tt
BENCH ?= main
PYTHON ?= python3

.PHONY: all sim check test signoff plots clean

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
