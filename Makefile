CONFIG := signoff/lindrel.toml
PYTHON ?= python3
CORNER ?= typ

.PHONY: all loop ten-cycle ring-sweep power-up test unit rtl-test signoff plots clean

all: loop

loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)
	$(PYTHON) doc/plots/lock_transient.py build/signoff/lindrel.sim.loop/spec/loop/$(CORNER) doc/lock_transient.png

test: unit rtl-test signoff

unit:
	$(PYTHON) -m pytest -q tests

rtl-test:
	bash tests/rtl/run.sh

# the three loop runs come after fourteen others in the locked row order (vco, dtc, model with
# its samples) and take longest, so every run up to them starts at once and the loop bench
# raises its own priority
JOBS ?= 17

signoff:
	signoff run -j $(JOBS) $(CONFIG); status=$$?; \
		echo "cpu time of each bench run:"; $(PYTHON) benches/cpu_report.py build/signoff/lindrel; \
		echo "pending items (signoff/pending):"; cat signoff/pending; exit $$status

# signoff sim exits 1 on a missed row, and the plot still draws that run; a run without its figures
# stops the plot script
plots:
	-signoff sim $(CONFIG) vco --corner typ
	$(PYTHON) doc/plots/tuning_curves.py build/signoff/lindrel.sim.vco/spec/vco/typ doc/tuning_curves.png

clean:
	rm -rf build

# ten-cycle run alone from the end of an earlier loop folder's settling run, for design work only
ten-cycle:
	test -n "$(FROM)" || (echo "usage: make ten-cycle CORNER=typ FROM=build/signoff/.../loop/typ" && false)
	mkdir -p build/ten_cycle/$(CORNER)
	$(PYTHON) benches/loop.py --ten-cycle $(FROM) build/ten_cycle/$(CORNER) > build/ten_cycle/$(CORNER)/run.log 2>&1; \
		status=$$?; cat build/ten_cycle/$(CORNER)/run.log; exit $$status

# ring settle and histories at every band and both window ends, for design work only; the ring
# bench's own run at the corner leaves the header and netlist that the sweep reads, and its
# verdict is not needed here
RING_JOBS ?= 2

ring-sweep:
	-signoff sim $(CONFIG) ring --corner $(CORNER)
	mkdir -p build/ring_sweep/$(CORNER)
	RING_JOBS=$(RING_JOBS) $(PYTHON) benches/ring.py --sweep build/signoff/lindrel.sim.ring/spec/ring/$(CORNER) \
		build/ring_sweep/$(CORNER) > build/ring_sweep/$(CORNER)/run.log 2>&1; \
		status=$$?; cat build/ring_sweep/$(CORNER)/run.log; exit $$status

# vbn's settling after power-up, which sets the least rst_n hold; outside the sign-off run
power-up:
	for corner in typ slow fast; do \
		signoff sim $(CONFIG) power_up --corner $$corner --out build/power_up/$$corner || exit 1; done
	signoff sim $(CONFIG) power_up --corner slow --at temp=-40 --out build/power_up/slow_cold
