#!/bin/sh
# Sequencer bench in Icarus
set -e
folder="${SIGNOFF_DIR:-build/sequencer}"
mkdir -p "$folder"

# compile and run the reset test
echo "sequencer: compiling the reset test" >&2
iverilog -g2012 -s sequencer_reset -o "$folder/sequencer_reset.vvp" benches/sequencer_reset.sv rtl/kc_sequencer.sv
echo "sequencer: running the reset test" >&2
vvp -n "$folder/sequencer_reset.vvp" > "$folder/sequencer_reset.log"
cat "$folder/sequencer_reset.log" >&2
grep -E '^unknown_outputs = [0-9]+$' "$folder/sequencer_reset.log"
