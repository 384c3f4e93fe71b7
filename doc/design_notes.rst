Design notes
============

Each entry is a failure met while the channel was designed, with its cause and its fix.

Narrow long transistors give NaN at the ss corners
--------------------------------------------------

The low-voltage cascode bias of the resistance circuit first used one nfet_01v8 of W = 0.42 um and L = 20 um. At ss_cold and ss_hot the operating point failed with a singular matrix at that device, and its node voltages came out as NaN, while tt and ff_cold converged. The model bin for W = 0.42 to 0.55 um misbehaves at the ss corners. The diode is now two W = 1 um, L = 20 um devices in series, which keep a W/L of 1/40 against the mirror unit.

Folding sinks weaker than the input pair
----------------------------------------

With sink degeneration resistors of equal width and different length, the contact heads of res_high_po broke the 35:1 ratio between a sink and its replica. The sinks then carried less than the input devices, the cascode branches starved, and the operating point settled with the PMOS loads off and the output stuck. The sink resistors are now the replica resistor widened by the same ratio as the transistors, so heads and bodies scale together.

Cascode noise at nanoampere currents
------------------------------------

M7, the cascode above M8, contributed 19% of the output noise power in the first version. At 1 nA its transconductance is about 30 nS, and with the 10 um x 10 um M8 drain on its source node the degeneration fell away near 160 kHz, inside the shaper band. M8's current is set by the leakage loop and its mismatch does not matter, so M8 is now 1 um x 2 um and M7 1 um x 1 um. M7's share fell below 1%.

Folding node too low for the sinks
----------------------------------

With the NMOS cascode bias from a 0.6 um x 2 um diode, the folding nodes sat at 0.30 V, which put the degenerated sinks into the linear region. The cascodes then passed their own noise, 37% of the total. The bias diode is now 0.5 um x 3 um, which puts the folding nodes at 0.38 V and the sinks back in saturation.

Lost clock edges in the co-simulation
-------------------------------------

The d_cosim input queue must hold every clk edge that falls inside one analog time step. With the default queue of 128 events and steps of 10 us, clock edges were dropped without a message and no strobe was fired. The bridge now sets a queue of 16384 events and the benches bound the largest step at 800 us or less. The chain and seq_cosim benches count the strobes, because this failure is silent.

Small time steps from a small tstep
-----------------------------------

A transient of 3.7 ms with tstep = 100 ns took 37,220 time points, because ngspice caps the largest step at tstep. With tstep = 10 us it took 646 points, and the edges of the bridges still force dense points around each strobe.

Pseudo-resistor too weak against junction leakage
-------------------------------------------------

The first vin_ref filter used one nfet_01v8 with its gate on vin_ref, so it ran at Vgs = 0 and conducted only femtoamperes. The leakage of the junctions on the filter node (including the simulator's gmin of 1 pS on each) then pulled the filtered node, and with it the input node, from 0.30 V down to 0.10 to 0.19 V depending on the corner. Short and wide devices at Vgs = 0 did not help. The pseudo-resistor is now two 1 um x 20 um devices in series whose gate is set by a replica diode of 2000 times their W/L, fed with about 30 nA and sourced from vin_ref. They then sit in weak inversion at a known current density, the filter node stays within 1 mV of vin_ref at every corner, and the filter pole is 40 to 80 Hz. The filter contributes about 7% of the output noise power at tt.

Miller compensation alone too slow for 40 MHz
---------------------------------------------

With plain Miller compensation the shaper amplifier could not reach 40 MHz of bandwidth into 5 pF within 50 uA, because the output pole sat near 16 MHz (the PMOS driver runs at a gm/Id of about 15). A 41 kOhm resistor in series with the 0.59 pF Miller capacitor now places a left-half-plane zero on the output pole. A current-buffer compensation was tried first and gave only 35 degrees, because its pole pair has a damping ratio near 0.3.

Shaper amplifier unstable with a light load
-------------------------------------------

The zero compensation holds only with about 5 pF on the amplifier output. A bare output with 2 pF left 44 to 58 degrees, and with 0.5 pF 12 to 24 degrees. The amplifier now drives a fixed 4 pF MIM capacitor, and sh_out is taken through 3 kOhm of res_high_po, so any port load from 0.1 pF to 5 pF leaves at least 60 degrees. The isolation adds a pole of about 15 ns at 5 pF, outside the loop.

Shaper loop bandwidth lost through the vsh source
-------------------------------------------------

With vsh fed through 100 kOhm, the tail of the input pair moved the non-inverting input through the gate capacitance, and the loop crossed unity at 19 MHz instead of 25 MHz. A 2 pF MOS capacitor on the non-inverting input holds it.

Shaper amplifier corner spreads
-------------------------------

Twenty-one tail units drew 50.1 uA at fs because of channel-length modulation in the PMOS bias mirror, so the tail has twenty units (48.8 uA at most). The bandwidth fell to 35 MHz at ff, 70 C and 1.7 V, so the zero resistor was raised from 36 kOhm to 41 kOhm (41.9 MHz). An input pair of 0.25 um gave 10.7 mV of offset from drain-induced barrier lowering, so the pair is 0.5 um long (about 5 mV).

Loop breaks that drop the load
------------------------------

The first loop-gain bench of the shaper broke the loop at the amplifier output and left the amplifier unloaded, which overstated the phase margin. The amplifier side now carries the isolation network, the port load and a copy of the feedback network. The preamplifier loop is opened at the input gate instead, and the gate's own capacitance is kept on the input node by a capacitor equal to the operating-point cgg.

Peak time from coarse time steps
--------------------------------

With default tolerances the chain bench took steps of about 250 ns across the 40 mV pulse, and the peak came out 35 ns late against a reference run with 20 ns steps. Tightening reltol voids the run, because every rejected step rewinds time and d_cosim reports a time reversal in the Icarus interface as an error. The largest step is therefore held at 100 ns and the peak is placed on a parabola through the highest sample and its neighbours (0.989 us against 0.987 us from the reference run at tt).

Measurement traps in ngspice
----------------------------

A meas result is rounded to its printed digits, so a sample index found from max_at could be off by one, and the chain measurement takes the nearest sample instead. A zero crossing of deriv read about 6 ns late and failed its polynomial fit where time points nearly coincide at the strobe edges. An if between two vectors compares values and not names. The chain bench also checks that pre_out moved by less than 2 mV before the burst, because its operating point needs gmin and source stepping at some corners.

Icarus summary and unknown checks
---------------------------------

In Icarus 13, $isunknown of a concatenation inside an if came out true for known values, so the sequencer testbench tests the reduction XOR against 1'bx. $fatal printed after the summary line, so the summary is printed from a final block.
