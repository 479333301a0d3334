.PHONY: flow

# the sequencer from rtl to gds in the stock flow, then its own timing at the slow and fast corners
flow:
	flow/run_flow.sh build/flow
