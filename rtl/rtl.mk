IVERILOG ?= iverilog
VVP ?= vvp
RTL_BUILD := build/rtl

.PHONY: test-sequencer test-sequencer-model test-seq-measure cosim

test-sequencer: $(RTL_BUILD)/test_sequencer_tb.vvp
	$(VVP) -n $<

$(RTL_BUILD)/test_sequencer_tb.vvp: rtl/test_sequencer.sv tests/sequencer/test_sequencer_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s test_sequencer_tb -o $@ $^

# the bench always ends with its count of failed checks, and the target fails on any
test-sequencer-model: $(RTL_BUILD)/sequencer_model_tb.vvp
	$(VVP) -n $< | tee $(RTL_BUILD)/sequencer_model_tb.log
	@grep -qx 'failures = 0' $(RTL_BUILD)/sequencer_model_tb.log

$(RTL_BUILD)/sequencer_model_tb.vvp: rtl/test_sequencer.sv model/channel_model.sv tests/sequencer/sequencer_model_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s sequencer_model_tb -o $@ $^

test-seq-measure:
	python3 tests/sequencer/test_seq_measure.py

# d_cosim (simulation="ivlng") loads this file and takes the first top-level
# module's ports in order, so the sequencer must be the only top
cosim: $(RTL_BUILD)/test_sequencer.vvp

$(RTL_BUILD)/test_sequencer.vvp: rtl/test_sequencer.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s test_sequencer -o $@ $<
