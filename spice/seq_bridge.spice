.subckt seq_bridge clk rst_n test_en burst_count3 burst_count2 burst_count1 burst_count0
+ burst_gap3 burst_gap2 burst_gap1 burst_gap0 leak_on strobe leak_en busy vdd vss

* Icarus runs build/rtl/test_sequencer.vvp (make cosim). The input queue must hold
* every clk edge of the longest analog step (2 x 10 MHz x 800 us). When it fills,
* d_cosim drops clk edges without a message.
asequencer [clk rst_n test_en burst_count3 burst_count2 burst_count1 burst_count0
+ burst_gap3 burst_gap2 burst_gap1 burst_gap0 leak_on] [strobe_d leak_en_d busy] sequencer
.model sequencer d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/test_sequencer.vvp"]
+ delay=100p queue_size=16384)

* flip-flop outputs
abridge [strobe_d leak_en_d] [strobe_q leak_en_q] flop_out
.model flop_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=300p t_fall=300p)
rstrobe_drive strobe_q strobe_a 2k
rleak_drive leak_en_q leak_en_a 2k

xstrobe_buffer strobe_a vss vss vdd vdd strobe sky130_fd_sc_hd__buf_2
xleak_buffer leak_en_a vss vss vdd vdd leak_en sky130_fd_sc_hd__buf_2

.ends
