# Phase sequencer through the stock OpenROAD flow, outside all

.PHONY: flow
flow:
	python3 flow/run_flow.py
