# Sequencer testbench

.PHONY: seq-bench
# run the phase bench at both ends of d and the reset test on the RTL and the gate-level netlist
seq-bench: seq
	python3 tb/seq.py --out build/tb
