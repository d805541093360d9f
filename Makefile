CONFIG := signoff/lindrel.toml
PYTHON ?= python3
CORNER ?= typ

.PHONY: all loop test unit rtl-test signoff plots clean

all: loop

loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)
	$(PYTHON) doc/plots/lock_transient.py build/signoff/lindrel.sim.loop/spec/loop/$(CORNER) doc/lock_transient.png

test: unit rtl-test signoff

unit:
	$(PYTHON) -m pytest -q tests

rtl-test:
	bash tests/rtl/run.sh

signoff:
	signoff run $(CONFIG)
	@echo "pending items (signoff/pending):"
	@cat signoff/pending

plots:
	signoff sim $(CONFIG) vco --corner typ
	$(PYTHON) doc/plots/tuning_curves.py build/signoff/lindrel.sim.vco/spec/vco/typ doc/tuning_curves.png

clean:
	rm -rf build
