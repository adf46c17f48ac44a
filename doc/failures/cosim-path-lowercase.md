# Co-simulation ran without its sequencer

## Symptom

From a checkout whose path had capital letters, the model bench printed error_mv = 2048.5 and no error. The log held "Unable to open input file" for the sequencer, and no phase ever moved.

## Cause

ngspice lowercases the strings of a netlist, the path in d_cosim's sim_args among them, even inside quotes. The sequencer's path then named a folder that does not exist, Icarus could not load it, and the run went on with every phase held low. Nothing in the deck checked that the sequencer ran. With the file missing, Icarus also hung on some runs instead of returning.

## Fix

Every deck that uses d_cosim names the sequencer by a lowercase path relative to its run folder (the channel bench copies it there, the model bench compiles it there). Before the transient, benches/need.sh stops the run unless the file exists, so a missing sequencer fails at once instead of hanging. After the transient, the deck stops with an error unless smp rises and rst falls. tests/test_sequencer.py runs the co-simulation smoke deck from a folder whose name has capitals and a space, and checks that the same deck without the sequencer fails.
