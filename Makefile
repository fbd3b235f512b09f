PYTHON   ?= python3
PYTHON_EXE ?= python3
IVERILOG ?= iverilog
SIGNOFF  ?= signoff
BUILD    := build

SEQ_SOURCES := rtl/medhold_seq_cosim.sv rtl/medhold_seq.sv

.PHONY: all seq seq-bench layout layout-picture setup test run signoff noise flow model-params model-runs droop-map convergence mc-cold plots-runs plots clean

all: seq layout lef $(BUILD)/noise/noise.pwl

seq: $(BUILD)/seq/medhold_seq_cosim.vvp

# the wrapper goes first so that its timescale also covers medhold_seq
$(BUILD)/seq/medhold_seq_cosim.vvp: $(SEQ_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s medhold_seq_cosim -o $@ $(SEQ_SOURCES)

BLOCKS := medhold_core medhold_buf medhold_cmp medhold_latch medhold_bias

layout: $(BLOCKS:%=$(BUILD)/layout/%.gds) $(BUILD)/layout/medhold.gds

# the channel draws its blocks again from their scripts
$(BUILD)/layout/medhold.gds: $(BLOCKS:%=layout/%.py)

$(BUILD)/layout/%.gds: layout/%.py layout/rows.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) layout/$*.py $@

# the pictures are committed; remake them after a change to the drawing
layout-picture: $(BLOCKS:%=doc/%_layout.png) doc/medhold_layout.png

doc/%_layout.png: layout/%.py layout/rows.py
	@mkdir -p $(BUILD)/layout
	$(PYTHON_EXE) layout/$*.py $(BUILD)/layout/$*.gds --png $@

doc/medhold_layout.png: $(BLOCKS:%=layout/%.py)

# the channel's block abstract, written by magic from its gds
.PHONY: lef
lef: $(BUILD)/lef/medhold.lef

$(BUILD)/lef/medhold.lef: $(BUILD)/layout/medhold.gds
	@mkdir -p $(@D)
	rm -f $@
	LEF_GDS=$< LEF_CELL=medhold LEF_OUT=$@ magic -dnull -noconsole \
		-rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/lef.tcl
	@test -s $@ || { echo "lef: magic wrote no $@" >&2; exit 1; }

# the bench prints its failures as a figure for signoff, so a nonzero count is an error only here
seq-bench:
	bash bench/seq/run.sh
	@grep -qx 'failures = 0' $(BUILD)/seq/medhold_seq_bench.log || { echo "seq-bench: the sequencer bench has failures" >&2; exit 1; }

# the white part is the channel's largest input-referred density over the three corners (noise_ac, in_density_nv)
DEVICE_NOISE_NV ?= 31

$(BUILD)/noise/noise.pwl: bench/noise_pwl.py Makefile
	@mkdir -p $(@D)
	$(PYTHON) bench/noise_pwl.py --seed 1 --rms-mv 0.3 --peaking-us 2 --length-us 430 \
		--white-nv $(DEVICE_NOISE_NV) --white-from-us 215 $@

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q tests
	$(MAKE) seq-bench
	yosys -q -p 'read_slang rtl/medhold_seq.sv; synth -top medhold_seq; check -assert'

run: setup seq
	$(SIGNOFF) sim signoff/medhold.toml func --corner tt

CONFIGS := medhold core buf cmp latch bias channel

signoff: setup seq layout lef
	for config in $(CONFIGS); do $(SIGNOFF) run signoff/$$config.toml || exit 1; done

noise: setup seq $(BUILD)/noise/noise.pwl
	$(SIGNOFF) sim signoff/medhold.toml noise --corner tt
	$(SIGNOFF) sim signoff/medhold.toml noise_ac --corner tt

flow:
	SIGNOFF_DIR=$(BUILD)/flow bash flow/run.sh

# records too long for CI, at each corner; their results are recorded in doc/datasheet.rst
CORNERS := tt ss_cold ff_hot
CORNERS_LIST := tt,ss_cold,ff_hot
CORNER_SUPPLIES := tt:1.8 ss_cold:1.62 ff_hot:1.98
JOBS ?= 2

# the sequencer bench's model parameters, from the model bench's block runs at tt
model-params: setup seq layout
	$(SIGNOFF) sim signoff/medhold.toml model --corner tt --out $(BUILD)/model/params
	{ echo "# written by make model-params from the model bench's block runs at tt, for the sequencer's bench"; \
	  cat $(BUILD)/model/params/spec/model/tt/medhold_model.params; } > tests/cases/medhold_model_tt.params

model-runs: setup seq layout
	for corner in $(CORNERS); do \
		$(SIGNOFF) sim signoff/medhold.toml model_linearity --corner $$corner --out $(BUILD)/model/linearity_$$corner || exit 1; \
		$(SIGNOFF) sim signoff/medhold.toml model_spectrum --corner $$corner --out $(BUILD)/model/spectrum_$$corner || exit 1; \
		$(SIGNOFF) sim signoff/medhold.toml model_noise --corner $$corner --out $(BUILD)/model/noise_$$corner || exit 1; \
	done

# droop against the held level and temperature, at each corner's own supply
droop-map: setup seq layout
	for pair in $(CORNER_SUPPLIES); do \
		corner=$${pair%%:*}; \
		$(SIGNOFF) sim signoff/medhold.toml droop --corner $$corner --at vdd=$${pair##*:} \
			--at level=0.01,0.1,0.3,0.7 --at temp=-40,27,85 --at window=100u -j $(JOBS) --out $(BUILD)/droop_map/$$corner || exit 1; \
	done

# the benches whose latch decides a hold, at their own transient settings and at a tenth of reltol
# with half the largest step; doc/convergence.rst compares the two
convergence: setup seq layout $(BUILD)/noise/noise.pwl
	for run in own:1:1 tight:0.1:0.5; do \
		name=$${run%%:*}; scales=$${run#*:}; out=$(BUILD)/convergence/$$name; \
		at="--at relscale=$${scales%%:*} --at stepscale=$${scales##*:}"; \
		$(SIGNOFF) sim signoff/medhold.toml func sweep pileup armstop model --corner $(CORNERS_LIST) --samples 0 $$at -j $(JOBS) --out $$out/channel || exit 1; \
		$(SIGNOFF) sim signoff/medhold.toml power --corner tt $$at --out $$out/power || exit 1; \
		$(SIGNOFF) sim signoff/medhold.toml droop --corner $(CORNERS_LIST) --at temp=85 --at vdd=1.62,1.98 $$at -j $(JOBS) --out $$out/droop || exit 1; \
		$(SIGNOFF) sim signoff/medhold.toml mc --corner ss_cold --samples 8 $$at -j $(JOBS) --out $$out/mc || exit 1; \
		$(SIGNOFF) sim signoff/medhold.toml mc --corner ff_hot --at a1=0.01 --samples 8 $$at -j $(JOBS) --out $$out/mc_small || exit 1; \
		$(SIGNOFF) sim signoff/medhold.toml noise --corner ff_hot $$at --out $$out/noise || exit 1; \
	done

# the pedestal under mismatch where the loop's margin is lowest, recorded in doc/corners.rst
mc-cold: setup seq layout
	$(SIGNOFF) sim signoff/medhold.toml mc --corner ff_hot --at temp=-40 --at a1=0.01,0.3,0.7 --samples 20 -j $(JOBS) --out $(BUILD)/mc_cold

plots-runs: setup seq layout model-runs droop-map
	$(SIGNOFF) sim signoff/medhold.toml sweep func --samples 0 --out $(BUILD)/plots

# the plots are committed; remake them from the runs above
plots:
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py $(BUILD) doc

clean:
	rm -rf $(BUILD)
