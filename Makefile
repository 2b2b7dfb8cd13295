PYTHON := .venv/bin/python
SIGNOFF := signoff
CONFIG := signoff/pll.toml
CORNER ?= tt
RUN := build/benches

.PHONY: setup test unit signoff loop loop-whole loop-steps ring model logic plant-cases synth bench-sspd bench-support bench-tdc bench-mismatch bench-drift finder finder-mismatch drift wire-loads clean

setup: .venv/done

.venv/done: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

test: setup unit signoff

unit: setup
	$(PYTHON) -m pytest -q tests

# every bench command starts at once, and their ngspice runs wait for the machine's slots by priority
# (pll/slots.py), since the sign-off command hands out its runs in the order of the rows
signoff: setup
	$(SIGNOFF) run -j 32 $(CONFIG)
	@echo "pending rows (signoff/pending):"
	@cat signoff/pending

loop: setup
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)
	cp build/signoff/pll.sim.loop/spec/loop/$(CORNER)/lock_transient.png doc/plots/lock_transient_$(CORNER).png

# the former sign-off arrangement: a 40-cycle settling run with the whole core on transistors
loop-whole: setup
	$(BLOCK) loop_whole $(CORNER) --cells $(ALL_CELLS) --command "$(PYTHON) benches/loop.py --whole"

# the transistor run at 150 steps a ring cycle, for the step check against the sign-off run's 200
loop-steps: setup
	$(BLOCK) loop_steps $(CORNER) --cells $(ALL_CELLS) --command "$(PYTHON) benches/loop.py --transistor-steps 150"

ring: setup
	$(SIGNOFF) sim $(CONFIG) ring --corner $(CORNER)
	cp build/signoff/pll.sim.ring/spec/ring/$(CORNER)/ring_tuning.png doc/plots/ring_tuning_$(CORNER).png

model: setup
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)

logic: setup
	$(SIGNOFF) sim $(CONFIG) logic

synth:
	$(MAKE) -C logic synth

BLOCK := $(PYTHON) benches/block.py
ALL_CELLS := refbuf,pulsegen,sampler,gm_pump,loop_filter,window_comp,ring,taps,tdc_flops,tspc_counter,bias,outbuf,drift_step,band_drive

# the logic bench's plants, fitted from block runs at each corner
plant-cases: setup
	for corner in tt ss ff; do \
	  $(BLOCK) plant_cases $$corner --cells $(ALL_CELLS) \
	    --command "$(PYTHON) benches/model.py --fit-only tests/cases/plant_$$corner.toml" || exit 1; \
	done

bench-sspd: setup
	$(PYTHON) benches/sspd.py charge --corner tt,ss,ff --out $(RUN)/sspd_charge
	for corner in tt ss ff; do \
	  $(BLOCK) sspd_pulses $$corner --cells refbuf,pulsegen,sampler,gm_pump,bias --deck benches/sspd_pulses.sp || exit 1; \
	  $(BLOCK) sspd_preset $$corner --cells gm_pump,bias,loop_filter --deck benches/sspd_preset.sp || exit 1; \
	done

bench-support: setup
	for corner in tt ss ff; do \
	  $(BLOCK) support_bias $$corner --cells bias --deck benches/support_bias.sp || exit 1; \
	  $(BLOCK) support_comp $$corner --cells window_comp,loop_filter --deck benches/support_comp.sp || exit 1; \
	  $(BLOCK) support_outbuf $$corner --cells outbuf --deck benches/support_outbuf.sp || exit 1; \
	done

# pump charge at code 2 and comparator thresholds over eight fixed seeds of 15 mV
bench-mismatch: setup
	$(PYTHON) benches/sspd.py charge --corner tt --codes 2 --seeds 8 --workers 1 --out $(RUN)/sspd_mismatch
	$(BLOCK) mismatch_comp tt --cells window_comp,loop_filter --command "$(PYTHON) benches/mismatch_comp.py --seeds 0-7"

TDC := --cells tdc_flops,tspc_counter --command "$(PYTHON) benches/tdc.py --full"

# every corner, then ss cold and ff hot at the low supply; the ring reaches only 7.22 GHz at ff hot
bench-tdc: setup
	for corner in tt ss ff; do \
	  $(BLOCK) tdc $$corner $(TDC) || exit 1; \
	done
	$(BLOCK) tdc ss --temp -40 $(TDC)
	$(BLOCK) tdc ff --temp 125 --vdd 0.665 --cells tdc_flops,tspc_counter \
	  --command "$(PYTHON) benches/tdc.py --full --ring-ghz 2.0,7.4"

# the finder at every ratio at one corner, schematic
finder: setup
	for ratio in 14 15 16 17 18; do \
	  SIGNOFF_RATIO=$$ratio $(BLOCK) finder $(CORNER) --cells $(ALL_CELLS) --command "$(PYTHON) benches/finder.py" || exit 1; \
	done

bench-drift: setup
	$(PYTHON) benches/drift_step.py --corner tt,ss,ff --out $(RUN)/drift_step

finder-mismatch: setup
	$(SIGNOFF) sim $(CONFIG) finder_mismatch --corner tt

# the whole core through a drift step at the 31 to 32 carry, typical corner
drift: setup
	$(BLOCK) drift tt --cells $(ALL_CELLS) --command "$(PYTHON) benches/drift.py"

# every margin again at twice the wire load
WIRE := --at cwire=0.3e-15

wire-loads: setup
	for corner in tt ss ff; do \
	  $(SIGNOFF) sim $(CONFIG) ring model loop --corner $$corner $(WIRE) --out build/signoff/wire_$$corner || exit 1; \
	  for ratio in 14 15 16 17 18; do \
	    SIGNOFF_RATIO=$$ratio $(BLOCK) finder $$corner --param cwire=0.3e-15 --cells $(ALL_CELLS) \
	      --command "$(PYTHON) benches/finder.py" || exit 1; \
	  done; \
	done

clean:
	rm -rf build
