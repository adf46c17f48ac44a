#!/bin/sh
# Sequencer benches in Icarus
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

# characterise the channel model unless a parameter file is given
if [ -z "${MODEL_PARAMS:-}" ]; then
  MODEL_PARAMS="$folder/model_params.txt"
  echo "sequencer: characterising the channel model at gains 2, 4 and 8 into $MODEL_PARAMS" >&2
  python3 -m model.characterise --gains 2,4,8 --out "$MODEL_PARAMS" >&2
fi
if [ ! -f "$MODEL_PARAMS" ]; then
  echo "sequencer: model parameter file $MODEL_PARAMS is missing" >&2
  exit 1
fi

# compile and run the self-checking bench around the model
echo "sequencer: compiling the sequencer bench" >&2
iverilog -g2012 -s sequencer_bench -o "$folder/sequencer_bench.vvp" \
  benches/sequencer_bench.sv rtl/kc_sequencer.sv model/kc_channel_model.sv
echo "sequencer: running the sequencer bench with $MODEL_PARAMS" >&2
status=0
vvp -n "$folder/sequencer_bench.vvp" "+model_params=$MODEL_PARAMS" > "$folder/sequencer_bench.log" || status=$?
cat "$folder/sequencer_bench.log" >&2
if [ "$status" -ne 0 ]; then
  echo "sequencer: the sequencer bench exited with $status" >&2
  exit 1
fi
grep -E '^failures = [0-9]+$' "$folder/sequencer_bench.log"
