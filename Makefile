PYTHON := .venv/bin/python
SIGNOFF := signoff
CONFIG := signoff/pll.toml
CORNER ?= tt
RUN := build/benches

.PHONY: setup test unit signoff loop ring bench-sspd bench-support bench-tdc clean

setup: .venv/done

.venv/done: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

test: setup unit signoff

unit: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	$(SIGNOFF) run $(CONFIG)
	@echo "pending rows (signoff/pending):"
	@cat signoff/pending

loop: setup
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)
	cp build/signoff/pll.sim.loop/spec/loop/$(CORNER)/lock_transient.png doc/plots/lock_transient_$(CORNER).png

ring: setup
	$(SIGNOFF) sim $(CONFIG) ring --corner $(CORNER)
	cp build/signoff/pll.sim.ring/spec/ring/$(CORNER)/ring_tuning.png doc/plots/ring_tuning_$(CORNER).png

BLOCK := $(PYTHON) benches/block.py

bench-sspd: setup
	for corner in tt ss ff; do \
	  $(PYTHON) benches/sspd.py charge --corner $$corner --out $(RUN)/sspd_charge/$$corner || exit 1; \
	  $(PYTHON) benches/sspd.py preset --corner $$corner --out $(RUN)/sspd_preset/$$corner || exit 1; \
	done
	$(PYTHON) benches/sspd.py pulses --corner tt,ss,ff --out $(RUN)/sspd_pulses

bench-support: setup
	for corner in tt ss ff; do \
	  $(BLOCK) support_bias $$corner --cells bias --deck benches/support_bias.sp || exit 1; \
	  $(BLOCK) support_comp $$corner --cells window_comp,loop_filter --deck benches/support_comp.sp || exit 1; \
	done

bench-tdc: setup
	for corner in tt ss ff; do \
	  $(BLOCK) tdc $$corner --cells tdc_flops,tspc_counter --command "$(PYTHON) benches/tdc.py" || exit 1; \
	done

clean:
	rm -rf build
