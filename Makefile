# BPSK demodulator

CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOGIC := build/logic/cal_search.vvp
VENV := build/venv

# Post scripts run as python3, so the private environment goes first on the path
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup logic clean-logic main bench test unit signoff clean tight crossings plots jitter supply-step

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

# Run the whole circuit decoding the pattern at one corner, printing the simulated time
# signoff writes the decode deck in a 2 ns run, whose own figures are not used; the deck's
# stop time comes back once the two lines of that override are taken out, ngspice runs it
# through benches/progress.py, and the decode bench's post command from the configuration
# reads the record.
MAIN := build/main_$(CORNER)
MAIN_STOP := 58.18e-6
main: setup logic layout
	@echo "Simulating the whole circuit at $(CORNER) from power-up: 4 us of reset, calibration,"
	@echo "lock, and six bits at 330 kb/s after a 40 us preamble, 58.2 us in all. This takes"
	@echo "about 30 minutes on one core and prints the simulated time once a minute."
	rm -rf $(MAIN) && mkdir -p $(MAIN)
	signoff sim signoff/bpsk_demod.toml decode --corner $(CORNER) --samples 0 --at stop_time=2e-9 \
	  --out $(MAIN)/deck > $(MAIN)/deck.log 2>&1; \
	set -- $(MAIN)/deck/spec/decode/$(CORNER)_*; test $$# = 1 && test -f "$$1/run.sp" \
	  && test $$(grep -c '^\.param stop_time=2e-09$$' "$$1/run.sp") = 2 && cp -r "$$1" $(MAIN)/run
	sed -i '/^\.param stop_time=2e-09$$/d' $(MAIN)/run/run.sp
	cd $(MAIN)/run && python3 $(CURDIR)/benches/progress.py --log run.log --stop $(MAIN_STOP) -- ngspice -b run.sp
	grep -q "^ngspice-[0-9]* done" $(MAIN)/run/run.log
	vdd=$$(sed -n '1s/^\* run at [^,]*, \([0-9.]*\) V,.*/\1/p' $(MAIN)/run/run.sp) && test -n "$$vdd" && \
	  post=$$(python3 -c 'import tomllib; print(*[b["post"] for b in tomllib.load(open("signoff/bpsk_demod.toml", "rb"))["bench"] if b["name"] == "decode"])') && \
	  test -n "$$post" && \
	  SIGNOFF_DIR=$(CURDIR)/$(MAIN)/run SIGNOFF_VDD=$$vdd bash -e -o pipefail -c "$$post" > $(MAIN)/run/post.log
	@grep -h "bits\|bit_errors" $(MAIN)/run/post.log

# Run one bench at one corner, for example make bench BENCH=vco CORNER=ff_hot
bench: setup logic layout
	signoff sim signoff/bpsk_demod.toml $(BENCH) --corner $(CORNER) --samples 0 --out build/signoff/$(BENCH)_$(CORNER)

# Run the measurement tests, then every sign-off configuration whole
test: unit signoff

unit: setup
	python3 -m unittest discover -s tests -v

# Run every configuration, even after one fails, and fail at the end if any did
signoff: setup logic layout
	@failed=""; \
	for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || failed="$$failed $$config"; \
	done; \
	if [ -n "$$failed" ]; then echo "sign-off failed:$$failed"; exit 1; fi

clean:
	rm -rf build spec

# Compare the whole-circuit settings with a tight run, outside CI
# Lock at tt and ff_hot and decode at ff_hot with 52% duty, each at the settings in use (or
# at the ones that SETTINGS proposes, for example SETTINGS="--at max_step=0.3e-9") and at
# tolerance 1, reltol 1e-4 and 50 ps steps, by benches/tight.sh: up to six runs at once, one
# thread each, and a side whose circuits, decks and settings have not changed is not run
# again. The tight runs take about 75 (lock) and 125 (decode) CPU minutes, past the benches'
# own time-outs, so the configuration is copied with three times the patience. Decode
# starts its pattern at 30 us, because the tight run at 40 us stopped on a time step too
# small at the pattern's first breakpoint.
TIGHT := build/tight
SETTINGS ?=
build/tight.toml: signoff/bpsk_demod.toml
	mkdir -p $(dir $@)
	{ echo "patience = 3"; sed 's/--start 40e-6 --rate 330e3/--start 30e-6 --rate 330e3/' $<; } > $@.new
	signoff validate $@.new
	mv $@.new $@

tight: setup logic layout build/tight.toml
	@echo "lock at tt and ff_hot and decode at ff_hot with 52% duty, at the settings in use$(if $(SETTINGS), changed by $(SETTINGS),)"
	@echo "and tight; about 2 hours for the tight decode run, where it has to run"
	bash benches/tight.sh $(TIGHT) $(SETTINGS)

# Crossings of the corners, outside CI
# The crossings are extra corners in a configuration built under build/, because CI runs
# every configuration in signoff/ whole.
CROSSINGS := ss_hot,ff_cold,ff_hot_low_supply,ss_cold_passives_low,ff_hot_passives_high
CROSSINGS_OUT := build/crossings
CROSSINGS_J ?= 7

build/crossings.toml: signoff/bpsk_demod.toml benches/crossing_corners.toml
	mkdir -p $(dir $@)
	cat $^ > $@.new
	signoff validate $@.new
	mv $@.new $@

# Draw the VCO, and render its picture for the documents
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout layout-png

layout: build/layout/vco.gds

build/layout/vco.gds: layout/vco.py circuits/vco.sp
	$(LAYOUT_PYTHON) layout/vco.py

layout-png: layout/vco.py circuits/vco.sp
	$(LAYOUT_PYTHON) layout/vco.py --png doc/vco_layout.png

# Run the block benches, the calibration, the model and the duty range at the crossings
# The VCO is simulated drawn, through its layout key. Each command runs even when one
# before it misses a row, and the target fails at the end if any did.
crossings: setup logic layout build/crossings.toml
	@echo "block benches, the supply step, the held mid-rail node and the model's phase margin at $(CROSSINGS),"
	@echo "cal there and five mismatch samples of cal at ff_hot and ff_cold, decode at 48% and 52% duty at"
	@echo "tt and ss_cold; about 6 CPU hours, $(CROSSINGS_J) runs at a time"
	status=0; \
	signoff sim build/crossings.toml doubler pfd cp_buffer bias vco supply_step midrail_hold model --corner $(CROSSINGS) \
	  --samples 0 -j $(CROSSINGS_J) --out $(CROSSINGS_OUT)/benches || status=1; \
	signoff sim build/crossings.toml cal --corner $(CROSSINGS) --samples 0 -j $(CROSSINGS_J) --out $(CROSSINGS_OUT)/cal || status=1; \
	signoff sim build/crossings.toml cal --corner ff_hot,ff_cold --samples 5 -j $(CROSSINGS_J) --out $(CROSSINGS_OUT)/mismatch || status=1; \
	signoff sim build/crossings.toml decode_duty --corner tt,ss_cold --at carrier_duty=0.48,0.52 --samples 0 -j 4 \
	  --out $(CROSSINGS_OUT)/duty || status=1; \
	exit $$status

# Decode at tt with a 20 mV step of vdd between the third and the last flip, outside CI
# The deck is the decode deck with ref2x and vco_out also written, so that the phase error
# can be read around the step; the sed lines must each match once, or the target fails.
STEP := build/supply_step
STEP_TIME := 50e-6
$(STEP)/decode_step.inc: benches/decode.inc
	mkdir -p $(dir $@)
	sed -e 's/^\.save v(rst_n) v(data) v(data_out) v(xcore.vctrl) i(Vdd)$$/& v(xcore.ref2x) v(xcore.vco_out)/' \
	    -e 's/^linearize v(data) v(data_out) v(xcore.vctrl)$$/set wr_singlescale\nset wr_vecnames\nwrdata decode_edges.txt v(xcore.ref2x) v(xcore.vco_out)\n&/' $< > $@.new
	test $$(grep -c 'v(xcore.vctrl) i(Vdd) v(xcore.ref2x) v(xcore.vco_out)$$' $@.new) = 1
	test $$(grep -c '^wrdata decode_edges.txt' $@.new) = 1
	mv $@.new $@

$(STEP).toml: signoff/bpsk_demod.toml benches/decode.sp $(STEP)/decode_step.inc
	sed -e '/^\.include/s#benches/decode.inc#$(STEP)/decode_step.inc#' benches/decode.sp > $(STEP)/decode_step.sp
	test $$(grep -c 'decode_step.inc' $(STEP)/decode_step.sp) = 1
	{ cat $<; printf '\n[[bench]]\nname = "decode_step"\ndeck = "$(STEP)/decode_step.sp"\n'; \
	  printf 'post = "python3 benches/decode_post.py --start 40e-6 --rate 330e3 --bits 111001"\nminutes = 75\n'; } > $@.new
	signoff validate $@.new
	mv $@.new $@

supply-step: setup logic layout $(STEP).toml
	@echo "decode at tt with vdd 20 mV up at $(STEP_TIME) s, between the third and the last flip;"
	@echo "about 35 CPU minutes"
	signoff sim $(STEP).toml decode_step --corner tt --samples 0 --at supply_step=0.02 --at supply_step_time=$(STEP_TIME) --out $(STEP)/run
	set -- $(STEP)/run/spec/decode_step/tt*/decode_edges.txt; test $$# = 1 && \
	python3 benches/supply_step_post.py --edges "$$1" --step-time $(STEP_TIME) --vdd 1.8

# Draw the datasheet's plots from the records that the sign-off run leaves
RUNS ?= build/signoff/bpsk_demod/spec
plots: setup
	$(VENV)/bin/python -m pip install -q -r requirements-plots.txt
	python3 benches/plot_results.py $(RUNS) doc

# Estimate the VCO's period jitter at tt from a .noise run, outside CI
# The noise deck reads the starvers' gate node by name, which only the schematic VCO has,
# so it runs on the schematic; Kv comes from the VCO bench on the extracted VCO.
JITTER := build/jitter
$(JITTER).toml: signoff/bpsk_demod.toml
	mkdir -p $(dir $@)
	{ cat $<; printf '\n[[bench]]\nname = "vco_noise"\ndeck = "benches/vco_noise.sp"\n'; } > $@.new
	signoff validate $@.new
	mv $@.new $@

jitter: setup layout $(JITTER).toml
	signoff sim $(JITTER).toml vco_noise --corner tt --samples 0 --schematic --out $(JITTER)/noise
	signoff sim $(JITTER).toml vco --corner tt --samples 0 --out $(JITTER)/vco
	python3 benches/jitter.py $(JITTER)/noise/spec/vco_noise/tt/vco_noise.txt $(JITTER)/vco/spec/vco/tt/post.log
