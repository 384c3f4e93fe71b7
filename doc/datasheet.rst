alybaseline-frontend datasheet
==============================

alybaseline-frontend is one DC-coupled charge-sensitive channel for a radiation-detector readout chip in SKY130, delivered as a hard analog macro with its test-mode sequencer. It takes the charge of a detector of about 10 pF with 0 to 2 nA of leakage, integrates it on a 0.2 pF MIM feedback capacitor, and shapes it with a unipolar CR-RC filter that peaks 1 us after the charge. The channel has no feedback resistor. Cf is discharged by the weak-inversion voltage-to-current resistance circuit of H. Ikeda, *Electronics for Particle Measurement*, chapter 8, section 8.2, with the integrating leakage-compensation loop of section 8.4, so the preamplifier output returns to its reference whatever DC leakage the detector delivers. Every figure below is untrimmed.

Block diagram
-------------

::

                Cf 0.2 pF (MIM)
            +-----||-----------------+
            |   resistance circuit   |
            +--- iout    vsense <----+------------------+
            |   (MD, M1-M9, Cp 9 pF, |                  |
            |    start-up MSU,       |                  |
            |    settling aid)       |                  |
    in -----+                        |   follower  Cd     Rd           Rs || Cs
   10 pF    +----[-  folded   ]------+-pre_out-[>]--||---/\/\---+---/\/\ || ---+
   + leak   |    [  cascode   ]  CC 0.55 pF                    |              |
            | +--[+  PMOS in  ]                                +---[- OTA ]---+--3k--sh_out
   injector-+ |                                          vsh ------[+ 2-st ]
   emulator-+ vin_f (pseudo-resistor filter of vin_ref)
            bias: constant-gm reference with start-up, ib_pre, ib_sh, vbl, vin_ref, vsh, pon
            test_sequencer: strobe, leak_en, busy

The core (preamplifier, resistance circuit and Cf) is drawn in Magic, 184 um x 205 um, and every transistor figure of this datasheet is simulated on its extracted netlist (capacitance only). The bias block, the shaper and the injector are not drawn yet, and their figures come from their schematics with estimated wire loads.

Ports
-----

===================  =========  ==========================================================================================
Port                 Direction  Description and load
===================  =========  ==========================================================================================
vdd, vss             supply     1.7 to 1.9 V, 0 to 70 C, about 0.52 mA at 1.8 V
in                   analog in  detector node at about 0.30 V, for a detector of 5 to 15 pF whose leakage of 0 to 2 nA flows into it
iref                 analog in  1 nA into the macro, from a source that cannot pull the node above vdd (a PMOS mirror)
tp_step              analog in  test-pulse level, 25 to 400 mV above vss for 0.5 to 8 fC, through at most 1 kOhm
test_en              digital    test mode, synchronised inside
clk, rst_n           digital    sequencer clock up to 10 MHz, asynchronous reset active low
burst_count[3:0]     digital    strobes in a burst, 0 fires none
burst_gap[3:0]       digital    strobe period of (burst_gap + 1) x 1024 clk, strobe high for half of it
leak_on              digital    leakage emulator on while test_en is high
pre_out              analog out preamplifier output, baseline vbl (0.70 V), falls by 1/Cf for charge into in; load at most 0.5 pF and at least 10 MOhm
sh_out               analog out shaper output, baseline vsh (0.90 V), rises for charge into in; load from none to 5 pF and at least 1 MOhm
busy                 digital    high while a burst or a settling wait is in progress
===================  =========  ==========================================================================================

Operation
---------

A charge Q that flows into in moves pre_out down by Q/Cf (4.8 mV/fC at tt with the port load) within about 0.1 us. The resistance circuit then discharges Cf with an effective resistance Rf of about 70 MOhm, so pre_out returns to vbl with a time constant near 14 us, and the leakage loop pulls the small undershoot back over a few milliseconds. The shaper turns the step into a pulse at sh_out that peaks 1.0 us after the charge at about 9.3 mV/fC at tt and swings about 12% of its peak below the baseline. Detector leakage up to 2 nA is taken out of in by M8 of the resistance circuit, whose gate the loop sets on Cp. After the leakage steps from 0 to 2 nA, pre_out saturates for about 0.3 ms, overshoots once and is back within 1 mV of its baseline in under 1 ms.

The peak of the small-signal transimpedance equals Rf. The loop can take at most iref more than the leakage out of in, so pre_out saturates low for a charge above about 60 fC and recovers at iref/Cf, about 5 mV/us. A charge of the other sign (out of in) is discharged in the same way.

Electrical characteristics
--------------------------

CHARACTERISTICS

Test mode
---------

The sequencer (rtl/test_sequencer.sv) synchronises test_en with two flip-flops and starts a burst only on a rising edge of test_en seen after reset, so a reset while test_en is high leaves it idle. On that edge it latches burst_count, burst_gap and leak_on. After every reset it first holds busy high for 2^15 clk (3.3 ms at 10 MHz).

===========  ===============================================================================================
Setting      Effect
===========  ===============================================================================================
burst_count  number of strobes, 0 to 15; 0 fires none and busy falls at once
burst_gap    strobe period (burst_gap + 1) x 1024 clk (102.4 us to 1.64 ms at 10 MHz), strobe high for half of it
leak_on      leak_en rises at once, busy stays high 2^15 clk before the first strobe, and leak_en stays high until test_en falls
===========  ===============================================================================================

Each rising edge of strobe injects Cinj x tp_step into in, Cinj being a MIM capacitor of about 20 fF, and its falling edge injects the opposite charge half a period later, so a burst gives one positive and one negative pulse at sh_out per strobe. With tp_step = 0.2 V the injected charge is 3.34 to 4.73 fC over the corners (row injector_charge), because the kit moves MIM capacitance per area and its edges. A tester that needs the charge to better than 20% must calibrate Cinj on an external charge. When leak_en is high the leakage emulator sources 2 x iref (1.98 to 2.09 nA over the corners and crossings) into in, as detector leakage does. The emulator is a source and not a sink because the loop can remove at most iref from in. When test_en falls, strobe and leak_en fall on the same clk edge, and busy stays high another 2^15 clk while the baseline settles. strobe and leak_en are low in reset and while test_en is low.

SEQUENCER

Power-up and overload
---------------------

From a dead supply ramped to its level, the bias block starts in 5.2 to 6.4 us (row bias_startup) and pre_out settles within 10 mV of its operating point in 7.0 to 10.3 ms with 0 or 2 nA of leakage, and also after a 10 ms power cycle from the running state (row baseline_startup). A start-up device of the resistance circuit forces current into its cascode bias while that bias is in its zero-current state and is off in operation. During the first milliseconds the sequencer's post-reset wait holds busy high, but a tester that powers up the macro must wait 10.3 ms before it trusts the baseline.

After 100 fC through 100 fF with a 1 ns edge, pre_out falls by 341 mV at tt and 350 mV at ss_cold, returns at iref/Cf and overshoots while the Cp integrator unwinds, and stays within 1 mV of its level after 1.05 ms (tt) and 1.10 ms (ss_cold). sh_out rises by 703 and 713 mV and recovers within 1 mV after 136 and 150 us (make overload, schematic of the core, 2026-12-23). The model gives the records of LINEARITY_REF.

Corners, crossings and mismatch
-------------------------------

The rows are signed off at five corners: tt (1.8 V, 27 C), ss_cold (1.7 V, 0 C, passives high), ss_hot (1.7 V, 70 C, passives high), ff_cold (1.9 V, 0 C, passives low) and ss_hot_passives_low (1.7 V, 70 C, passives low). Outside CI, each block's shortest bench was also run at seven crossings of process with supply, temperature and passives (make crossings, 2026-12-23, extracted core): ENC stays within 311 to 367 e, Rf within 73.1 to 79.5 MOhm, the baseline shift within 0.23 to 0.98 mV, the preamplifier's phase margin within 69.5 to 72.4 deg, the shaper's within 59.2 to 76.3 deg, and the chain peaks at 0.741 to 1.340 us, worst at ff, 70 C, 1.9 V with high passives. doc/design_notes.rst gives the whole table.

Over 30 fixed-seed mismatch samples the feedback resistance spreads with a sigma of 1.8% of its mean at tt (row resistance_mismatch), the baseline shift 1 ms after the 0 to 2 nA step stays at 0.25 to 0.89 mV at ss_cold (row baseline_shift_mismatch), the sh_out baseline lies within -1.2 to +3.9 mV of 0.90 V at its mean and 3 sigma, and the pre_out baseline within -2.5 to +8.5 mV of 0.70 V. The pre_out figure misses the project's own row of 5 mV, so a user must allow 8.5 mV of pre_out offset (and the signal path keeps its headroom 45 mV below the baseline for that reason).

Real-number model
-----------------

model/channel_model.sv is a real-number SystemVerilog model of the channel that Icarus runs at a fixed step of 5 ns. It integrates the large-signal equations: the sensing pair M5/M6 as a weak-inversion pair, I5 = 2 iref / (1 + exp((v - vbl)/(n UT))) with n UT = Rf iref / 2, the charge balance Cf dv/dt = -(i_in + I6 - I8) at the input, the Cp integrator on the normalised M8 gate u, du/dt = (gm2/Cp)(I5 - iref)/iref with I8 = iref exp(u), the settling aid that adds iref into Cp while pre_out is more than 0.3 V below vbl, the limit of pre_out, the preamplifier's closed-loop pole, and the shaper as a CR and an RC section with the amplifier's delay. For small signals it reduces to V/I = -sRf/(s²CfRf + s + gm2/Cp). Its inputs are strobe, leak_en, tp_step and the detector current i_in, and its outputs pre_out and sh_out.

The model bench fits the parameters at each corner from block runs of that corner: the ac transimpedance of the drawn core with its bias from the bench (Rf, Cf with the loop-gain error, gm2/Cp and the closed-loop pole), its large-signal recovery after 40 fC and 100 fC (the pair's saturation current and the lowest pre_out), and the ac response of the shaper with its bias from the bench (gain, the two time constants and the delay). It then compares the model with a 4 fC run of the whole channel and gives the model exactly the charge that this run injects. The parameters at each corner are the model bench's figures in the table above (rf_mohm to shaper_delay_ns in build/signoff/channel/spec/values.csv), and model_parameters.txt in its run folder holds them for a simulation. The defaults in the model are the fit at tt.

MODEL

Curves
------

The plots were drawn by ``make plots`` (doc/plots.py) from runs that it started on 2026-12-23, with the core extracted and the other blocks as schematics. doc/plots.txt names the bench and corners of each.

.. figure:: pulse_shapes.png

   sh_out less its baseline for 0.5, 1, 2, 4 and 8 fC into the input at tt, whole channel with a 10 pF detector (bench plot_pulses). Each pulse peaks 1.0 us after the charge at about 9.3 mV/fC.

.. figure:: transimpedance.png

   \|pre_out / i_in\| from 10 Hz to 10 MHz at tt, ss_hot and ff_cold with 0 and 2 nA of detector leakage (bench plot_zt). It peaks at 72 to 79 MOhm between 2 and 4.5 kHz, and 2 nA of leakage raises the low-frequency corner and leaves the peak within 0.3%.

.. figure:: leakage_step.png

   pre_out after the detector leakage steps from 0 to 2 nA at tt, ss_hot and ss_cold (bench baseline). pre_out dips to 0.27 to 0.35 V, overshoots once and settles within 1 mV in under 1 ms.

.. figure:: enc.png

   Equivalent noise charge with no leakage for detector capacitances of 2 to 20 pF at tt and ss_hot (bench plot_enc), from .noise at sh_out over the 4 fC pulse height: 228 to 532 e rms at tt and 262 to 573 e rms at ss_hot, 332 and 366 e rms at 10 pF. ngspice has no periodic noise analysis, and the figure is an estimate from .noise.

.. figure:: core_layout.png

   The drawn core, 184 um x 205 um (layout/core.tcl, picture by ``make layout-png`` from the GDS of 2026-12-23).

Limitations
-----------

The bias block, the shaper and the injector are not drawn, and their figures hold for schematics with estimated wire loads. The pre_out baseline spreads by more than the project's 5 mV row. The equivalent noise charge meets the specification's 500 e at every corner and crossing but misses the stretch goal of 350 e at ss_hot (366 e). The injected test charge follows the kit's MIM corners by up to 20%. The model's settling-aid threshold, its upper limit of pre_out and the emulator current are design values and are not fitted.
