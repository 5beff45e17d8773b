PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))


.PHONY: start check test layout quad power flow jitter signoff tt slow fast tt-full vco ramp model logic synth pd plots standin-loop crossings

check: layout test signoff

test:
	$(PYTHON) -m pytest -q tests

# Cold start of the real-number model around the logic at tt, from the committed parameter set
start:
	mkdir -p build/start
	iverilog -g2012 -s tb_cold -o build/start/tb_cold.vvp model/tb_cold.sv rtl/*.sv $(filter-out model/tb_%,$(wildcard model/*.sv))
	vvp -n build/start/tb_cold.vvp +params=tests/cases/model_tt.params +n=32 +ready

# The drawn ring core and band bank, build/layout/vp_ring.gds
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/vp_ring.py

# Every configuration in signoff/, whole; the pending list is printed after the verdicts
signoff: layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

tt slow fast: layout
	signoff sim signoff/volute.toml loop --corner $@

# The whole transistor loop in one run, hours long
tt-full: layout
	signoff sim benches/full.toml loop --corner tt

vco: layout
	for corner in tt slow fast; do signoff sim signoff/volute.toml vco --corner $$corner; done

ramp: layout
	signoff sim signoff/volute.toml ramp --corner fast

# Block measurements, fit and loop model at three corners
model: layout
	for corner in tt slow fast; do signoff sim signoff/volute.toml model --corner $$corner; done

# Quadrature and duty after the trim search, three corners and 30 mismatch samples at slow
quad: layout
	for corner in tt fast; do signoff sim signoff/volute.toml quad --corner $$corner --samples 0; done
	signoff sim signoff/volute.toml quad --corner slow --samples 30 -j 6

# Supply current of each block at one operating point at tt
power: layout
	signoff sim benches/power.toml power --corner tt

# Self-checking cases of the logic around the real-number model, and the reset test
logic:
	signoff sim signoff/volute.toml logic --corner tt

# Random-jitter estimate at three corners (doc/notes/jitter.md)
jitter: layout
	for corner in tt slow fast; do signoff sim signoff/volute.toml jitter --corner $$corner; done

# The logic through the stock OpenROAD flow, routed and timed at slow and fast (doc/notes/flow.md)
flow:
	signoff sim signoff/volute.toml flow --corner tt

# Generic synthesis of the logic, with its cell count
synth:
	yosys -q -p 'read_slang rtl/*.sv --top vp_logic; synth -top vp_logic; stat'

pd: layout
	for corner in tt slow fast; do signoff sim signoff/volute.toml pd --corner $$corner; done

# Loop closed on bench-only stand-ins of every block (no transistors)
standin-loop:
	signoff sim benches/standin.toml loop --corner tt

# Plots need matplotlib, which CI does not install
plots: layout
	$(PYTHON) doc/plots/make_plots.py
	$(PYTHON) doc/plots/jitter_transfer.py
	$(PYTHON) doc/plots/phase_noise.py

# Every block's shortest bench at the four crossings, outside CI (doc/notes/crossings.md). A deck
# without vcc takes the fast, hot crossing at low vdd alone, and the ring benches run on the schematic.
CROSSING_VDD := cp_currents vmon_trip balance_counter counter
CROSSING_VCC := model chain obuf_tran duty_sweep

crossings: layout
	@status=0; \
	cross() { config=$$1; bench=$$2; low=$$3; shift 3; \
	  signoff sim $$config $$bench --corner slow --at temp=-40 "$$@" --out build/crossings/$$bench-c1 || status=1; \
	  signoff sim $$config $$bench --corner fast --at temp=125 --at vdd=1.14 $$low "$$@" --out build/crossings/$$bench-c2 || status=1; \
	  signoff sim $$config $$bench --corner slow_passives_bcs "$$@" --out build/crossings/$$bench-c3 || status=1; \
	  signoff sim $$config $$bench --corner fast_passives_wcs "$$@" --out build/crossings/$$bench-c4 || status=1; \
	}; \
	cross benches/dev/bias.toml bias_op "--at vcc=2.375"; \
	for bench in $(CROSSING_VDD); do cross benches/crossings.toml $$bench ""; done; \
	for bench in $(CROSSING_VCC); do cross benches/crossings.toml $$bench "--at vcc=2.375"; done; \
	for bench in ring_dac vco; do cross benches/crossings.toml $$bench "--at vcc=2.375" --schematic; done; \
	exit $$status
