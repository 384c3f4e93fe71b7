IVERILOG ?= iverilog
VVP ?= vvp
RTL_BUILD := build/rtl

.PHONY: test-sequencer test-seq-measure cosim

test-sequencer: $(RTL_BUILD)/test_sequencer_tb.vvp
	$(VVP) -n $<

$(RTL_BUILD)/test_sequencer_tb.vvp: rtl/test_sequencer.sv tests/sequencer/test_sequencer_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s test_sequencer_tb -o $@ $^

test-seq-measure:
	python3 tests/sequencer/test_seq_measure.py

# d_cosim (simulation="ivlng") loads this file and takes the first top-level
# module's ports in order, so the sequencer must be the only top
cosim: $(RTL_BUILD)/test_sequencer.vvp

$(RTL_BUILD)/test_sequencer.vvp: rtl/test_sequencer.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s test_sequencer -o $@ $<
