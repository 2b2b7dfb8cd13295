ROOT := $(abspath ..)
PYTHON := $(ROOT)/.venv/bin/python
BUILD := $(ROOT)/build/logic
SOURCES := $(sort $(wildcard *.sv))

.PHONY: all table synth reset-test decode-test

all: synth reset-test decode-test

table: counter_table.py
	$(PYTHON) counter_table.py

# latches and unsupported syntax both fail here
synth: $(SOURCES)
	mkdir -p $(BUILD)
	yosys -q -l $(BUILD)/synth.log -p "read_slang $(SOURCES); synth -top pll_ctrl; check -assert; select -assert-none t:\$$_DLATCH*; tee -o $(BUILD)/synth_stat.txt stat"
	@grep -E "^ +[0-9]+ +cells$$" $(BUILD)/synth_stat.txt | tail -1

reset-test:
	cd $(ROOT) && $(PYTHON) tests/logic/reset_test.py build/logic/reset

decode-test:
	cd $(ROOT) && $(PYTHON) -m pytest -q tests/test_logic_decode.py
