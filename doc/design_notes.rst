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
