# Tomtapline: build, benches and tests. Every target runs from the project root.
# `make lock` is the main job (the whole loop on transistors at typical, with its plot);
# `make test` passes the tests. Both install what they need first (`make deps`).

PY      ?= python3
CONFIG  := signoff/tomtapline.toml
CORNER  ?= tt

.PHONY: deps sizing lock behavioural bands pi cal signoff test clean crossings r3-sweep r7 limited-model slips

deps:
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# gm/ID and delay tables at the typical corner (generated, committed with their generator)
sizing: deps
	$(PY) sizing/build_tables.py

# the main job: the locked loop at typical, its figures and doc/plots/lock_tt.png
# The bench's progress lines are followed on the terminal while signoff runs it.
LOCK_OUT := build/lock
lock: deps
	@rm -rf $(LOCK_OUT) && mkdir -p build
	@signoff sim $(CONFIG) loop --corner $(CORNER) --out $(LOCK_OUT) > build/lock.out 2>&1 & pid=$$!; \
	log=$(LOCK_OUT)/spec/loop/$(CORNER)/command.log; \
	while [ ! -f $$log ] && kill -0 $$pid 2>/dev/null; do sleep 1; done; \
	tail -n +1 -F --pid=$$pid $$log 2>/dev/null; \
	wait $$pid; rc=$$?; cat build/lock.out; exit $$rc
	cp $(LOCK_OUT)/spec/loop/$(CORNER)/lock_$(CORNER).png doc/plots/lock_$(CORNER).png

# the loop closed on behavioural blocks, then each block swapped for its transistors
behavioural: deps
	$(PY) benches/behavioural/swap.py

bands pi cal: deps
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the whole sign-off, as CI runs it
signoff: deps
	signoff run $(CONFIG)

test: deps
	$(PY) -m pytest -q tests

clean:
	rm -rf build

# each block's shortest bench at the crossings of the specification's ranges (outside CI;
# writes doc/crossings.md)
crossings: deps
	$(PY) benches/crossings.py

# the start-up sweep over the reference range at every corner (outside CI; doc/r3-sweep.md)
r3-sweep: deps
	for c in tt ss ff; do $(PY) benches/model.py --sweep --corner $$c || exit 1; done

# bench loop with the bands that put vctrl at the two quarter points (outside CI; doc/r7.md)
r7: deps
	for c in tt ss ff; do $(PY) benches/loop.py --corner $$c --quarters || exit 1; done

# designer slips planted one at a time in copies of rtl/, the logic bench on each (outside
# CI; doc/logic-slips.md records which it caught); the lines go to build/slips/summary.txt
SLIPS_OUT := build/slips
slips: deps
	@rm -rf $(SLIPS_OUT) && mkdir -p $(SLIPS_OUT)
	@for p in tests/cases/slips/*.patch; do \
	  n=$$(basename $$p .patch); d=$(SLIPS_OUT)/$$n; mkdir -p $$d; cp -r rtl $$d/rtl; \
	  patch -s -p1 -d $$d < $$p || { echo "$$n: the patch does not apply"; exit 1; }; \
	  LOGIC_RTL=$$d/rtl SIGNOFF_DIR=$$d/run $(PY) benches/logic.py > $$d/log.txt 2>&1; rc=$$?; \
	  f=$$(sed -n 's/^failures = //p' $$d/log.txt); c=$$(sed -n 's/^cpu_s = //p' $$d/log.txt); \
	  m=$$(grep '^# miss: ' $$d/log.txt | sed 's/^# miss: //' | tr '\n' ' '); \
	  if [ $$rc -ne 0 ]; then v="the bench stopped (exit $$rc)"; \
	  elif [ "$$f" != "0" ]; then v="caught ($$f failed: $$m)"; else v="not caught"; fi; \
	  echo "$$n: $$v, cpu_s $$c" | tee -a $(SLIPS_OUT)/summary.txt; \
	done

# the kit's BSIM-CMG with Newton limiting, built from $PDK_ROOT's source (devices/README.md;
# no bench loads it: doc/notes/device-limiting.md)
limited-model: build/osdi/bsimcmg.osdi
build/osdi/bsimcmg.osdi: devices/bsimcmg-limit.patch devices/build.sh
	sh devices/build.sh $@
