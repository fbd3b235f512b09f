#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/../.."

rtl="${MEDHOLD_SEQ_RTL:-rtl/medhold_seq.sv}"
params=tests/cases/medhold_model_tt.params
work="${SIGNOFF_DIR:-build/seq}"
mkdir -p "$work"

# the bench goes first so that its timescale also covers the sequencer
iverilog -g2012 -Wall -o "$work/medhold_seq_bench.vvp" \
    bench/seq/medhold_seq_bench.sv "$rtl" model/medhold_model.sv

vvp -n "$work/medhold_seq_bench.vvp" +medhold_params="$params" | tee "$work/medhold_seq_bench.log"

if ! grep -Eq '^failures = [0-9]+$' "$work/medhold_seq_bench.log"; then
    echo "run.sh: the bench printed no failures line" >&2
    exit 1
fi
if ! grep -Eq '^checks = [1-9][0-9]*$' "$work/medhold_seq_bench.log"; then
    echo "run.sh: the bench ran no check" >&2
    exit 1
fi
