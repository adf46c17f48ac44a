# Kohl-Column build and checks

PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF ?= signoff
CONFIG := signoff/kohl_column.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

SEQUENCER := build/rtl/kc_sequencer.vvp
OXIDE := build/benches/channel_oxide.inc
SHIFTER_OXIDE := build/benches/shifter_oxide.inc
SIZED := build/sizer/kc_opamp.spice
LAYOUT := build/layout/kc_opamp.gds
CELLS := $(wildcard cells/*.spice)

.PHONY: all deps size netlist layout layout-png channel crossings linearity plots test check pending clean

all: $(SEQUENCER) $(OXIDE) $(SHIFTER_OXIDE) $(SIZED) $(LAYOUT)

# compile the sequencer for d_cosim
$(SEQUENCER): rtl/kc_sequencer.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s kc_sequencer -o $@ $<

# write the channel bench's gate-oxide probes
$(OXIDE): $(CELLS) measure/oxide.py
	mkdir -p $(dir $@)
	$(PYTHON) -m measure.oxide cells/kc_channel.spice --top kc_channel --instance xdut --connect vss=0 --out $@

# and the shifter bench's
$(SHIFTER_OXIDE): $(CELLS) benches/shifter_load.spice measure/oxide.py
	mkdir -p $(dir $@)
	$(PYTHON) -m measure.oxide benches/shifter_load.spice --top bench_shifter_load --instance xdut --connect vss=0 --out $@

# size the op-amp from source; signoff compares it with the committed netlist
$(SIZED): sizer/*.py sizer/targets.toml
	$(PYTHON) -m sizer --work build/sizer/runs --out $@

# draw the op-amp core from the committed netlist (KLayout's Python)
$(LAYOUT): layout/kc_opamp.py cells/kc_opamp.spice
	mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/kc_opamp.py cells/kc_opamp.spice $@

layout: $(LAYOUT)

# datasheet picture of the drawn core
layout-png: $(LAYOUT)
	$(PYTHON_EXE) doc/layout_png.py $(LAYOUT) doc/layout.png

# renew the committed op-amp netlist
size: $(SIZED)
	cp $(SIZED) cells/kc_opamp.spice

# write the committed op-amp netlist through the sizer's device table again, at its own sizes
netlist:
	$(PYTHON) -m sizer --rewrite cells/kc_opamp.spice --out cells/kc_opamp.spice

# the whole channel at tt, with its sequencer
channel: all
	$(SIGNOFF) sim $(CONFIG) channel --corner tt

# the blocks' shortest benches at the crossing corners, outside CI; writes doc/crossings.md
crossings: all
	sh benches/crossings.sh

# the model's linearity over 256 steps at every corner, each from a fresh characterisation, outside
# CI; writes doc/linearity.md and doc/linearity.png, failures too
LINEARITY_RUNS := build/linearity/runs
LINEARITY_SIM := $(SIGNOFF) sim $(CONFIG) model_gain -j 3 --out $(LINEARITY_RUNS)
LINEARITY_RECORD := $(PYTHON) -m model.linearity $(LINEARITY_RUNS) --steps 256 --work build/linearity/model \
	--record doc/linearity.md --plot doc/linearity.png
linearity: $(LAYOUT)
	status=0; $(LINEARITY_SIM) || status=1; \
	$(LINEARITY_RECORD) --command "$(LINEARITY_SIM)" --command "$(LINEARITY_RECORD)" || status=1; \
	exit $$status

# datasheet plots from the last signoff run (needs matplotlib)
plots:
	PYTHONPATH=. $(PYTHON) doc/plots.py build/signoff/kohl_column/spec doc

test: all
	$(PYTHON) -m pytest -q tests

deps:
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt

# sign off every configuration, print the open items whatever the verdicts, then fail if one failed
check: deps
	$(MAKE) --no-print-directory all
	$(PYTHON) -m pytest -q tests
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
