# Sequencer flow

The row sequencer (`rtl/kc_sequencer.sv`) is taken from RTL to a routed layout by the stock OpenROAD-flow-scripts (ORFS) flow of the ihp-sg13g2 platform. `flow/run.sh` runs `make` in `$FLOW_HOME` with `flow/config.mk` as the design configuration and every output under one folder, then extracts the routed block's wires at each RC corner, times it at each Liberty corner and prints the five figures that the specification's flow rows judge.

## Running the flow

```
make flow                                               # into build/flow, figures kept in build/flow/figures.txt
sh flow/run.sh FOLDER                                   # into any folder
signoff sim signoff/kohl_column.toml flow --corner tt   # the sign-off's bench, in its own folder
```

The flow runs on two cores and takes about a minute. Every run starts from empty ORFS folders, because ORFS does not rebuild a step when only a setting has changed. The script exits non-zero when ORFS or the timing fails, or when a report or a figure is missing or can't be read. Progress goes to stderr and the figures alone to stdout.

## Settings

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | The RTL is SystemVerilog |
| CORNERS | slow (sg13g2_stdcell 1.08 V, 125 C), fast (1.32 V, -40 C) | The flow repairs only the corners that it loads |
| HOLD_SLACK_MARGIN | 0.1 ns | Covers the difference between the flow's two-corner session and the one-corner timing of the figures |
| CORE_UTILIZATION, PLACE_DENSITY | 30 %, 0.6 | A die of 97 um square with the platform's core rings, which routes with no violation |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 holds on the clock tree too |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, `flow/post_cts.tcl` | Timing is repaired only after the constraints are read again on the built tree |
| MAKE_TRACKS | 0.48 um in x, 0.42 um in y on Metal1 to Metal5 | The platform's own tracks miss the cells' grid |
| FASTROUTE_TCL | Layer adjustment 0.3 on Metal2 to Metal5 | With the tracks above, routing takes a third of the time (`signoff help closing`) |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | No decap cells |

ORFS unsets SDC_FILE before the clock tree step, so `flow/post_cts.tcl` finds the constraints under SEQUENCER_SDC.

## Constraints

`flow/kc_sequencer.sdc` holds the following.

| Item | Value |
|---|---|
| Clock `clk` | 50 ns (20 MHz), uncertainty 0.2 ns for setup and 0.05 ns for hold |
| Derate | 0.95 early and 1.05 late on every cell and net |
| Inputs `rst_n`, `start`, `gain[1:0]` | 1 ns min, 10 ns max, driven by sg13g2_buf_4 |
| Outputs `rst`, `shr`, `shs`, `smp`, `busy`, `en_cf1`, `en_cf2` | 0 ns min, 10 ns max, 10 fF load |

Once the tree is built (`::clock_tree_built` set to 1), the port delays count from the clock arrival at the register nearest the mean of the tree, through `at_mean_arrival` of `/opt/signoff/sdc.tcl`. Before that they count from the clock's edge.

## Figures

`flow/extract.tcl` extracts the routed block's wires twice with OpenRCX, with the kit's maximum RC rules for the slow corner and its minimum RC rules for the fast corner (libs.tech/librelane/openrcx in the kit), into `6_final_slow.spef` and `6_final_fast.spef`. `flow/slack.tcl` then loads `6_final.odb` with one corner's SPEF and Liberty file in a fresh openroad session, reads the constraints as after the tree, and writes `timing_slow.rpt` and `timing_fast.rpt` beside the ORFS reports. `measure/flow.py` reads them with the detailed router's log and DRC report.

| Figure | Source |
|---|---|
| `route_violations` | The last violation count of the last detailed routing run in `5_2_route.log`, which must equal the entries of `5_route_drc.rpt` |
| `setup_slack_slow_ns`, `setup_slack_fast_ns` | Worst max slack (setup and recovery) |
| `hold_slack_slow_ns`, `hold_slack_fast_ns` | Worst min slack (hold and removal) |

The measurement fails on a timing report that names another corner's Liberty file, finds no constrained path, or leaves a port or an endpoint unconstrained.

## Results

The figures below come from the CI run's `signoff run signoff/kohl_column.toml` at revision ebe3669.

| Figure | Value | Limit |
|---|---|---|
| `route_violations` | 0 | at most 0 |
| `setup_slack_slow_ns` | 38.63 ns | at least 0 |
| `hold_slack_slow_ns` | 0.365 ns | at least 0 |
| `setup_slack_fast_ns` | 39.34 ns | at least 0 |
| `hold_slack_fast_ns` | 0.117 ns | at least 0 |

The setup slack is set by the input budgets of 10 ns, and the hold slack at the fast corner by the outputs against their 0 ns minimum delay. The gain code adds two registers for en_cf1 and en_cf2 to the sequencer.
