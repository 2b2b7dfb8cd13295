PYTHON := .venv/bin/python
SIGNOFF := signoff
CONFIG := signoff/pll.toml
CORNER ?= tt
RUN := build/benches

.PHONY: setup test unit signoff loop ring bench-sspd bench-support bench-tdc plots clean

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

clean:
	rm -rf build
