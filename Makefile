# BPSK demodulator

PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOGIC := build/logic/cal_search.vvp

.PHONY: all logic clean-logic main bench test unit signoff clean

all: logic

# Compile the search logic for the co-simulation
logic: $(LOGIC)

$(LOGIC): rtl/cal_search.sv rtl/cal_search_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s cal_search_cosim $^

# Run the whole circuit decoding the pattern at one corner
main: logic
	signoff sim signoff/bpsk_demod.toml decode --corner $(CORNER) --samples 0

# Run one bench at one corner, for example make bench BENCH=vco CORNER=ff_hot
bench: logic
	signoff sim signoff/bpsk_demod.toml $(BENCH) --corner $(CORNER) --samples 0 --out build/signoff/$(BENCH)_$(CORNER)

# Run the measurement tests, then every sign-off configuration whole
test: unit signoff

unit:
	$(PYTHON) -m unittest discover -s tests -v

signoff: logic
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build spec

clean-logic:
	rm -f $(LOGIC)
