#!/usr/bin/env bash
# ==============================================================================
# run.sh  sequencer bench and reset test in Icarus
# ==============================================================================
set -euo pipefail

out=${SIGNOFF_DIR:-build/sequencer}
mkdir -p "$out"
rtl="rtl/synchroniser.sv rtl/wake_sequencer.sv"

# ------------------------------------------------------------------------------
# Self-checking bench
# ------------------------------------------------------------------------------

iverilog -g2012 -Wall -Wno-timescale -o "$out/bench.vvp" $rtl \
  benches/sequencer/macro_model.sv benches/sequencer/sequencer_tb.sv
vvp -n "$out/bench.vvp" > "$out/bench.log"
cat "$out/bench.log"

# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------

iverilog -g2012 -Wall -Wno-timescale -o "$out/reset.vvp" $rtl benches/sequencer/reset_tb.sv
vvp -n "$out/reset.vvp" > "$out/reset.log"
cat "$out/reset.log"

# A run that stopped before its last line printed no figure, which fails.
grep -q '^failures = [0-9]*$' "$out/bench.log"
grep -q '^unknown_outputs = [0-9]*$' "$out/reset.log"
