PYTHON   ?= python3
PYTHON_EXE ?= python3
IVERILOG ?= iverilog
VVP      ?= vvp
SIGNOFF  ?= signoff
BUILD    := build

SEQ_SOURCES := rtl/medhold_seq_cosim.sv rtl/medhold_seq.sv

.PHONY: all seq layout layout-picture setup test run signoff noise flow clean

all: seq layout $(BUILD)/noise/noise.pwl

seq: $(BUILD)/seq/medhold_seq_cosim.vvp

# the wrapper goes first so that its timescale also covers medhold_seq
$(BUILD)/seq/medhold_seq_cosim.vvp: $(SEQ_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s medhold_seq_cosim -o $@ $(SEQ_SOURCES)

layout: $(BUILD)/layout/medhold_core.gds

$(BUILD)/layout/medhold_core.gds: layout/medhold_core.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) layout/medhold_core.py $@

# the picture is committed; remake it after a change to the drawing
layout-picture: layout/medhold_core.py
	$(PYTHON_EXE) layout/medhold_core.py $(BUILD)/layout/medhold_core.gds --png doc/medhold_core_layout.png

$(BUILD)/seq/medhold_seq_check.vvp: tests/seq/medhold_seq_check.sv rtl/medhold_seq.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -o $@ $^

# the white part is the channel's largest input-referred density over the three corners (noise_ac, in_density_nv)
DEVICE_NOISE_NV ?= 31

$(BUILD)/noise/noise.pwl: bench/noise_pwl.py Makefile
	@mkdir -p $(@D)
	$(PYTHON) bench/noise_pwl.py --seed 1 --rms-mv 0.3 --peaking-us 2 --length-us 430 \
		--white-nv $(DEVICE_NOISE_NV) --white-from-us 215 $@

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

test: setup $(BUILD)/seq/medhold_seq_check.vvp
	$(PYTHON) -m pytest -q tests
	$(VVP) -n $(BUILD)/seq/medhold_seq_check.vvp
	yosys -q -p 'read_slang rtl/medhold_seq.sv; synth -top medhold_seq; check -assert'

run: setup seq
	$(SIGNOFF) sim signoff/medhold.toml func --corner tt

signoff: setup seq layout
	$(SIGNOFF) run signoff/medhold.toml
	$(SIGNOFF) run signoff/core.toml

noise: setup seq $(BUILD)/noise/noise.pwl
	$(SIGNOFF) sim signoff/medhold.toml noise --corner tt
	$(SIGNOFF) sim signoff/medhold.toml noise_ac --corner tt

flow:
	SIGNOFF_DIR=$(BUILD)/flow bash flow/run.sh

clean:
	rm -rf $(BUILD)
