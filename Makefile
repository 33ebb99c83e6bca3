# BPSK demodulator

CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOGIC := build/logic/cal_search.vvp
VENV := build/venv

# Post scripts run as python3, so the private environment goes first on the path
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup logic clean-logic main bench test unit signoff clean

all: logic

# Install the Python packages in a private environment
setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q -r requirements.txt
	touch $@

# Compile the search logic for the co-simulation
logic: $(LOGIC)

$(LOGIC): rtl/cal_search.sv rtl/cal_search_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s cal_search_cosim $^

clean-logic:
	rm -f $(LOGIC)

# Run the whole circuit decoding the pattern at one corner
main: setup logic
	signoff sim signoff/bpsk_demod.toml decode --corner $(CORNER) --samples 0 --out build/signoff/main_$(CORNER)

# Run one bench at one corner, for example make bench BENCH=vco CORNER=ff_hot
bench: setup logic
	signoff sim signoff/bpsk_demod.toml $(BENCH) --corner $(CORNER) --samples 0 --out build/signoff/$(BENCH)_$(CORNER)

# Run the measurement tests, then every sign-off configuration whole
test: unit signoff

unit: setup
	python3 -m unittest discover -s tests -v

signoff: setup logic
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build spec
