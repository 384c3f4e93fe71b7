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
            |    settling aid,       |                  |
            |    discharge path)     |                  |
    in -----+                        |   follower  Cd     Rd           Rs || Cs
   10 pF    +----[-  folded   ]------+-pre_out-[>]--||---/\/\---+---/\/\ || ---+
   + leak   |    [  cascode   ]  CC 0.55 pF                    |              |
            | +--[+  PMOS in  ]                                +---[- OTA ]---+--3k--sh_out
   injector-+ |                                          vsh ------[+ 2-st ]
   emulator-+ vin_f (pseudo-resistor filter of vin_ref)
            bias: constant-gm reference with start-up, ib_pre, ib_sh, vbl, vin_ref, vsh, pon
            test_sequencer: strobe, leak_en, busy

The core (preamplifier, resistance circuit, Cf and Cinj) is drawn in Magic, 184 um x 205 um, and every transistor figure of this datasheet is simulated on its extracted netlist (capacitance only). The bias block, the shaper and the injector are not drawn yet, and their figures come from their schematics with estimated wire loads.

Ports
-----

===================  =========  ==========================================================================================
Port                 Direction  Description and load
===================  =========  ==========================================================================================
vdd, vss             supply     1.7 to 1.9 V, 0 to 70 C, about 0.52 mA at 1.8 V
in                   input      detector node at about 0.30 V, for a detector of 5 to 15 pF whose leakage of 0 to 2 nA flows into it
iref                 input      1 nA within 20% into the macro, from a source that cannot pull the node above vdd (a PMOS mirror)
tp_step              input      test-pulse level, 25 to 400 mV above vss for 0.5 to 8 fC, through at most 1 kOhm
test_en              input      test mode, synchronised inside
clk, rst_n           input      sequencer clock up to 10 MHz, asynchronous reset active low
burst_count[3:0]     input      strobes in a burst, 0 fires none
burst_gap[3:0]       input      strobe period of (burst_gap + 1) x 1024 clk, strobe high for half of it
leak_on              input      leakage emulator on while test_en is high
pre_out              output     preamplifier output, baseline vbl (0.70 V), falls by 1/Cf for charge into in; load at most 0.5 pF and at least 10 MOhm
sh_out               output     shaper output, baseline vsh (0.90 V), rises for charge into in; load from none to 5 pF and at least 1 MOhm
busy                 output     high while a burst or a settling wait is in progress
===================  =========  ==========================================================================================

Operation
---------

A charge Q that flows into in moves pre_out down by Q/Cf (4.8 mV/fC at tt with the port load, from the model bench's fit of Cf in the sign-off run of 2026-12-24) within about 0.1 us. The resistance circuit then discharges Cf with an effective resistance Rf of about 70 MOhm, so pre_out returns to vbl with a time constant near 14 us, and the leakage loop pulls the small undershoot back over a few milliseconds. The shaper turns the step into a pulse at sh_out that peaks 0.99 us after the charge at about 9.3 mV/fC at tt and swings about 12% of its peak below the baseline (plot_pulses, 2026-12-24). With no load on pre_out and sh_out the chain peaks 27 ns earlier, at 0.963 us at tt (row pulse_peak_time_typical_unloaded). Detector leakage up to 2 nA is taken out of in by M8 of the resistance circuit, whose gate the loop sets on Cp. After the leakage steps from 0 to 2 nA, pre_out falls to 0.30 to 0.40 V, where the discharge path carries the part of the leakage that M8 does not yet sink, and it is back within 1 mV of its final level 0.54 to 0.90 ms after the step (baseline bench at tt, ss_hot and ss_cold, make plots, 2026-12-23).

The peak of the small-signal transimpedance equals Rf. The resistance circuit can take at most iref more than the leakage out of in, so pre_out recovers from a charge of some tens of fC at about iref/Cf, 5 mV/us, and saturates low, 280 to 375 mV below its baseline, for a charge above about 60 fC (model bench's large-signal runs and make linearity, 2026-12-23). Once pre_out is beyond the settling aid's trip, a discharge path mirrors the aid's sense current out of in and removes a large charge within some 15 us, so the leakage loop does not wind up (see Power-up and overload). A charge of the other sign (out of in) is discharged by the resistance circuit alone.

Electrical characteristics
--------------------------

The table was printed by ``python3 doc/results_table.py --rst`` from the runs of ``signoff run signoff/channel.toml`` (SIGNOFF OPEN, open only on pre_out_offset, supply_rejection_sh_out and injector_charge, which signoff/pending lists) and ``signoff run signoff/core.toml`` (SIGNOFF PASS) of 2026-12-24 in a clean checkout of the channel. In every channel row the core is its extracted netlist and the bias block, shaper and injector are their schematics. shaper_inl and model_agreement come from the real-number model fitted at that corner, the sequencer rows from its RTL in Icarus and from the routed sequencer in OpenSTA. The rows up to sequencer_hold_slack and core_feedback_resistance hold the specification's locked limits, and the rows from input_node_level to supply_rejection_sh_out are the project's own. A mismatch figure stands in the column of the corner where it runs. Least and greatest are taken over every corner and sample of the row.

.. generated by python3 doc/results_table.py --rst from build/signoff/*/spec/values.csv;
   do not edit by hand

================================  =====  ===========================  ========================================  =======================================  =======================================  ========================================  ========================================  ======  ========  ====================================================================
Row                               Unit   Limit                        tt                                        ss_cold                                  ss_hot                                   ff_cold                                   ss_hot_passives_low                       Least   Greatest  Netlist                                                             
================================  =====  ===========================  ========================================  =======================================  =======================================  ========================================  ========================================  ======  ========  ====================================================================
enc                               e rms  at most 500                  340                                       334                                      375                                      314                                       354                                       314     375       core extracted, other blocks schematic                              
enc_stretch (stretch)             e rms  at most 350                  340                                       334                                      375                                      314                                       354                                       314     375       core extracted, other blocks schematic                              
baseline_shift                    mV     at most 10                   0.528                                     0.875                                    1.2                                      0.475                                     0.576                                     0.475   1.2       core extracted, other blocks schematic                              
feedback_resistance               MOhm   at least 40, at most 100     73.9                                      74                                       79.2                                     71.8                                      79.4                                      71.8    79.4      core extracted, other blocks schematic                              
resistance_mismatch                      at most 0.08                 0.0241 (sigma/mean of 30 samples)                                                                                                                                                                               0.0241  0.0241    core extracted, other blocks schematic                              
shaper_inl                        %      at most 1                    0.0969                                    0.0877                                   0.0653                                   0.128                                     0.128                                     0.0653  0.128     model fitted from block runs, core extracted, other blocks schematic
preamp_phase_margin               deg    at least 55                  71.6                                      70.1                                     71                                       72.4                                      74.1                                      70.1    74.1      core extracted, other blocks schematic                              
supply_power                      mW     at most 1                    0.945                                                                                                                                                                                                           0.945   0.945     core extracted, other blocks schematic                              
pulse_peak_time_typical           us     at least 0.95, at most 1.05  0.99                                                                                                                                                                                                            0.99    0.99      core extracted, other blocks schematic                              
pulse_peak_time                   us     at least 0.65, at most 1.35  0.99                                      1.21                                     1.24                                     0.768                                     0.749                                     0.749   1.24      core extracted, other blocks schematic                              
shaper_phase_margin               deg    at least 55                  63.3                                      58.7                                     64.3                                     64.7                                      66.9                                      58.7    66.9      core extracted, other blocks schematic                              
leakage_loop_damping                     at least 1                   1.39                                      1.31                                     1.37                                     1.39                                      1.45                                      1.31    1.45      core extracted, other blocks schematic                              
bias_startup                      us     at most 20                   5.78                                      6.3                                      6.35                                     5.16                                      5.37                                      5.16    6.35      core extracted, other blocks schematic                              
baseline_startup                  ms     at most 20                   4.5 to 8.07 (ileak=0 and ileak=2n)        5.57 to 9.47 (ileak=0 and ileak=2n)      4.87 to 8.13 (ileak=0 and ileak=2n)      4.77 to 7.72 (ileak=0 and ileak=2n)       3.78 to 7.35 (ileak=0 and ileak=2n)       3.78    9.47      core extracted, other blocks schematic                              
model_agreement                   %      at most 5                    0.104                                     0.298                                    0.178                                    0.0883                                    0.658                                     0.0883  0.658     model fitted from block runs, core extracted, other blocks schematic
sequencer_bench                          at most 0                    0                                                                                                                                                                                                               0       0         RTL in Icarus                                                       
sequencer_reset                          at most 0                    0                                                                                                                                                                                                               0       0         RTL in Icarus                                                       
sequencer_route                          at most 0                    0                                                                                                                                                                                                               0       0         routed sequencer in OpenSTA                                         
sequencer_setup_slack             ns     at least 0                   77.3                                                                                                                                                                                                            77.3    77.3      routed sequencer in OpenSTA                                         
sequencer_hold_slack              ns     at least 0                   0.121                                                                                                                                                                                                           0.121   0.121     routed sequencer in OpenSTA                                         
input_node_level                  V      at least 0.27, at most 0.35  0.307                                     0.299                                    0.296                                    0.318                                     0.304                                     0.296   0.318     core extracted, other blocks schematic                              
tail_headroom                     V      at least 0.2                 0.541                                     0.393                                    0.522                                    0.586                                     0.486                                     0.393   0.586     core extracted, other blocks schematic                              
m4_headroom                       V      at least 0.15                0.351                                     0.231                                    0.356                                    0.373                                     0.341                                     0.231   0.373     core extracted, other blocks schematic                              
cp_rule                                  at least 1                   1.36                                      1.22                                     1.43                                     1.33                                      1.6                                       1.22    1.6       core extracted, other blocks schematic                              
baseline_shift_mismatch           mV     at most 10                                                             0.0261 to 1.03 (30 samples)                                                                                                                                           0.0261  1.03      core extracted, other blocks schematic                              
saturation_margin                 V      at least 0                   0.0607                                    0.0646                                   0.0654                                   0.0568                                    0.0624                                    0.0568  0.0654    core extracted, other blocks schematic                              
saturation_margin_low             V      at least 0                   0.0587                                    0.064                                    0.0639                                   0.0543                                    0.0575                                    0.0543  0.064     core extracted, other blocks schematic                              
feedback_resistance_reference     MOhm   at least 40, at most 100     62.4 to 91.1 (iref=0.8n and iref=1.2n)    62.7 to 90.7 (iref=0.8n and iref=1.2n)   66.6 to 98 (iref=0.8n and iref=1.2n)     60.9 to 88 (iref=0.8n and iref=1.2n)      66.8 to 98.3 (iref=0.8n and iref=1.2n)    60.9    98.3      core extracted, other blocks schematic                              
baseline_shift_reference          mV     at most 10                   0.342 to 0.449 (iref=0.8n and iref=1.2n)  0.406 to 3.54 (iref=0.8n and iref=1.2n)  0.711 to 2.81 (iref=0.8n and iref=1.2n)  0.421 to 0.484 (iref=0.8n and iref=1.2n)  0.475 to 0.665 (iref=0.8n and iref=1.2n)  0.342   3.54      core extracted, other blocks schematic                              
overload_overshoot                mV     at most 100                  27.9 to 72.4 (ileak=0 and ileak=2n)       29.5 to 76.5 (ileak=0 and ileak=2n)                                                                                                                                   27.9    76.5      core extracted, other blocks schematic                              
overload_recovery                 ms     at most 1.5                  0.291 to 0.454 (ileak=0 and ileak=2n)     0.323 to 0.516 (ileak=0 and ileak=2n)                                                                                                                                 0.291   0.516     core extracted, other blocks schematic                              
fold_branch_spread                       at most 0.1666                                                         0.118 (sigma/mean of 30 samples)                                                                                                                                      0.118   0.118     core extracted, other blocks schematic                              
pulse_peak_time_typical_unloaded  us     at least 0.95, at most 1.05  0.963 (port_load=0)                                                                                                                                                                                             0.963   0.963     core extracted, other blocks schematic                              
pulse_peak_time_unloaded          us     at least 0.65, at most 1.35  0.963 (port_load=0)                       1.18 (port_load=0)                       1.22 (port_load=0)                       0.744 (port_load=0)                       0.725 (port_load=0)                       0.725   1.22      core extracted, other blocks schematic                              
test_charge                       fC     at least 3.8, at most 4.2    4.04                                      4.04                                     4.04                                     4.05                                      4.01                                      4.01    4.05      core extracted, other blocks schematic                              
injector_charge                   fC     at least 3.2, at most 4.8    4.36                                      5.1                                      5.1                                      3.71                                      3.71                                      3.71    5.1       core extracted, other blocks schematic                              
leakage_emulator_on               nA     at least 1.6, at most 2.4    2.04                                      1.99                                     2.05                                     2.05                                      2.05                                      1.99    2.05      core extracted, other blocks schematic                              
leakage_emulator_off              pA     at most 50                   1.54                                      1.42                                     1.49                                     1.67                                      1.49                                      1.42    1.67      core extracted, other blocks schematic                              
detector_gain_change              %      at most 3                    0.405                                     0.425                                    0.196                                    0.53                                      0.333                                     0.196   0.53      core extracted, other blocks schematic                              
pre_out_offset                    mV     at least -5, at most 5       -3.66 to 8.27 (3sigma of 30 samples)                                                                                                                                                                            -3.66   8.27      core extracted, other blocks schematic                              
sh_out_offset                     mV     at least -10, at most 10     -4.43 to 3.86 (3sigma of 30 samples)                                                                                                                                                                            -4.43   3.86      core extracted, other blocks schematic                              
supply_rejection_pre_out          dB     at most -20                  -22.7                                     -22.8                                    -23.2                                    -22                                       -21.9                                     -23.2   -21.9     core extracted, other blocks schematic                              
supply_rejection_sh_out           dB     at most -20                  -17.8                                     -18.8                                    -19.3                                    -17.5                                     -18.3                                     -19.3   -17.5     core extracted, other blocks schematic                              
core_feedback_resistance          MOhm   at least 40, at most 100     69.1                                      70.6                                     74.5                                     66.5                                      74.5                                      66.5    74.5      core extracted                                                      
================================  =====  ===========================  ========================================  =======================================  =======================================  ========================================  ========================================  ======  ========  ====================================================================

Supply and reference
--------------------

The supply reaches the outputs as follows, for a sine on the supply behind 10 Ohm with iref delivered by a PMOS mirror from the same supply (bench psrr, extracted core, signoff run of 2026-12-24). vbl and vsh follow the supply at DC for headroom and are filtered with a corner near 200 Hz, the follower's current source has its gate filtered onto vdd, and the input pair's well sits on its own tail.

===================  ===================  ===================  ===================  ===================
Gain from vdd (dB)   1 kHz                10 kHz               100 kHz              1 MHz
===================  ===================  ===================  ===================  ===================
pre_out              -23.8 to -22.2       -23.2 to -21.9       -25.0 to -22.0       -26.1 to -25.1
sh_out               -30.4 to -27.9       -38.2 to -34.6       -19.3 to -17.5       -28.5 to -23.3
===================  ===================  ===================  ===================  ===================

Each cell gives the range over the five corners. pre_out rejects the supply by at least 21.9 dB. sh_out rejects it by 17.5 to 19.3 dB near 100 kHz, where the shaper passes what reaches pre_out as signal, so 10 mV of ripple at 100 kHz reads about 1.3 mV at sh_out at ff_cold, the height of 0.14 fC. This misses the project's own row of 20 dB, and a supply that is quiet in the shaper's band is recommended.

iref may lie anywhere in 0.8 to 1.2 nA (1 nA within 20%). Over that range and the five corners Rf is 60.9 to 98.3 MOhm and the baseline is back within 3.6 mV 1 ms after a 0 to 2 nA leakage step (rows feedback_resistance_reference and baseline_shift_reference). The leakage that the loop can remove and the current of the leakage emulator scale with iref.

Noise
-----

The equivalent noise charge is computed from .noise at sh_out, integrated over the band and divided by the pulse height of a 4 fC charge. ngspice has no periodic noise analysis, and every figure is such an estimate. In the noise benches iref comes from an ideal current source, which is noiseless, so the noise of the user's reference is not included. Fed through a PMOS mirror of two 10 um x 10 um units from a noiseless 1 nA, the channel gave 336 e at tt against 333 e with the ideal source (a copy of the noise bench, extracted core, 2026-12-23, before the last changes of the core). With a 10 pF detector and no leakage the ENC is 315 to 375 e at the five corners (row enc). Against the detector capacitance, at tt and ss_hot (bench plot_enc, extracted core):

.. include:: enc_table.rst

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

Each rising edge of strobe injects Cinj x tp_step into in, Cinj being an eleventh 3.01 um unit of the Cf array (about 20 fF, one tenth of Cf), and its falling edge injects the opposite charge half a period later, so a burst gives one positive and one negative pulse at sh_out per strobe. With tp_step = 0.2 V a rising strobe injects 4.36 fC at tt and 3.71 to 5.10 fC over the corners, read through the drawn core against 4 fC through 100 fF (row injector_charge, bench test_pulse, signoff run of 2026-12-24), because the kit moves MIM capacitance per area and its edges, and the Cinj plate couples another 1.84 fF to in. The figure exceeds the project's own 4.8 fC at ss_cold and ss_hot. The ratio of Cinj to Cf holds within about 1% at every corner (row test_charge, which reads it through the channel as 4 fC within 5%), so the pulse height for a given tp_step is set by the ratio and not by the absolute Cinj. The absolute charge spreads from 7% below to 27% above 4 fC, so a tester that needs it must calibrate on an external charge. When leak_en is high the leakage emulator sources 2 x iref (1.98 to 2.09 nA over the corners and crossings) into in, as detector leakage does. The emulator is a source and not a sink because the loop can remove at most iref from in. The logic reads test_en only from the second synchroniser stage. When test_en falls, strobe and leak_en fall one clk after that stage does, and busy stays high another 2^15 clk while the baseline settles. strobe and leak_en are low in reset and while test_en is low.

The sequencer is synthesisable SystemVerilog and is taken through the stock OpenROAD flow on sky130_fd_sc_hd by flow/run.sh with a 10 MHz clock, input and output delays of 20 ns, the kit's slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty, and a 5% derate (flow bench, 2026-12-23). It routes with no violation in 88 um x 88 um (325 cells with taps, 52 flip-flops, 42.7% utilisation), with a worst setup slack of 77.3 ns at the slow corner and a worst hold slack of 0.13 ns at the fast corner. The setup slack is set by the 20 ns input budget of rst_n's recovery check, not by the logic. Its Icarus self-test passes a reset test with no unknown output, and the sequencer bench around the model (931 checks, no failure) drives it into the channel model: every burst_count at burst_gap 0 and gaps 1, 5 and 15, the count, spacing and height of the sh_out pulses, tp_step of 0.1, 0.2 and 0.4 V, leak_on with pre_out back within 10 mV at the end of each wait, and a reset in the middle of a burst.

A burst at tp_step = 0.2 V gives sh_out pulses of 40.7 mV at tt and 40.5 to 40.9 mV over the corners (third pulse of the chain bench, signoff run of 2026-12-24). With leak_on set, the whole channel (make leak-on, extracted core, 2026-12-24) leaves pre_out 0.48 mV (tt) and 0.51 mV (ss_hot) from its baseline at the end of the wait, and 0.03 mV or less when busy falls after leak_en has fallen. The third pulse of a burst under the emulated leakage is within 0.1% of the same pulse without it (40.75 mV at tt, 40.59 mV at ss_hot).

Power-up and overload
---------------------

From a dead supply ramped to its level, the bias block starts in 5.2 to 6.4 us (row bias_startup) and pre_out settles within 10 mV of its operating point in 3.8 to 9.5 ms with 0 or 2 nA of leakage, from a run that starts with every node at 0 V, and in 2.6 to 7.1 ms after a 10 ms power cycle from the running state (row baseline_startup, signoff run of 2026-12-24). The slowest case is ss_cold with no leakage. The discharge path holds the input node while pre_out is low at power-up, which keeps the leakage loop from winding up. A start-up device of the resistance circuit forces current into its cascode bias while that bias is in its zero-current state and is off in operation. The sequencer's post-reset wait of 2^15 clk (3.3 ms at 10 MHz) holds busy high during the first milliseconds only, so a tester that powers up the macro must wait 9.5 ms before it trusts the baseline. Mismatch samples were not run for this figure.

After 1 pC through 100 fF with a 1 ns edge, pre_out is back within 10 mV of its baseline after 0.45 ms (tt) and 0.51 ms (ss_cold) with no leakage, and after 0.29 and 0.32 ms with 2 nA, and rises at most 28 to 29 mV above the baseline with no leakage and 73 to 76 mV with 2 nA (rows overload_recovery and overload_overshoot, signoff run of 2026-12-23). The discharge path takes the charge off the input within some 15 us, and the settling aid trips with it, so Cp is not wound up. After 100 fC, pre_out falls by 336 mV (tt) and 339 mV (ss_cold) and stays within 1 mV of its level after 1.17 and 1.04 ms, and sh_out rises by 682 and 695 mV and recovers within 1 mV after 137 and 153 us (make overload, extracted core, 2026-12-23). The model, fitted at each corner (make linearity, 2026-12-23, before the discharge path), recovers from 100 fC in 1.01 to 1.28 ms on pre_out and 119 to 148 us on sh_out, and its gain rises by 2.1 to 2.6% from 1 fC to 30 fC as the sensing pair saturates, with an INL of 0.28 to 0.36% over 0.5 to 30 fC. The model has no discharge path. Fifty 4 fC charges at 50 kHz leave the last pulse 5 to 10% below the first, because each starts on the undershoot of those before it.

Corners, crossings and mismatch
-------------------------------

The rows are signed off at five corners: tt (1.8 V, 27 C), ss_cold (1.7 V, 0 C, passives high), ss_hot (1.7 V, 70 C, passives high), ff_cold (1.9 V, 0 C, passives low) and ss_hot_passives_low (1.7 V, 70 C, passives low). Outside CI, each block's shortest bench was also run at seven crossings of process with supply, temperature and passives (make crossings, 2026-12-23, extracted core, before the input pair's well moved to its tail, the aid's threshold rose to two iref and Cf became an array): ENC stays within 314 to 370 e, Rf within 73.1 to 79.5 MOhm, the baseline shift within 0.39 to 1.37 mV, the preamplifier's phase margin within 71.6 to 74.1 deg, the shaper's within 58.0 to 68.8 deg, and the chain peaked at 0.717 to 1.298 us, worst at ff, 70 C, 1.9 V with high passives. With the present shaping time the chain peaks at 1.319 us at that crossing (chain bench alone, extracted core, 2026-12-24); the other crossings were not rerun. doc/design_notes.rst gives the whole table.

Over 30 fixed-seed mismatch samples the feedback resistance spreads with a sigma of 2.4% of its mean at tt (row resistance_mismatch), the baseline shift 1 ms after the 0 to 2 nA step stays at 0.03 to 1.02 mV at ss_cold (row baseline_shift_mismatch), the folded-cascode branch current spreads with a sigma of 11.8% of its mean at ss_cold (row fold_branch_spread), the sh_out baseline lies within -4.4 to +3.9 mV of 0.90 V at its mean and 3 sigma, and the pre_out baseline within -3.7 to +8.3 mV of 0.70 V (signoff run of 2026-12-23). The pre_out figure misses the project's own row of 5 mV, so a user must allow 8.3 mV of pre_out offset (and the signal path keeps its headroom 45 mV below the baseline for that reason).

Real-number model
-----------------

model/channel_model.sv is a real-number SystemVerilog model of the channel that Icarus runs at a fixed step of 5 ns. It integrates the large-signal equations: the sensing pair M5/M6 as a weak-inversion pair, I5 = 2 iref / (1 + exp((v - vbl)/(n UT))) with n UT = Rf iref / 2, the charge balance Cf dv/dt = -(i_in + I6 - I8) at the input, the Cp integrator on the normalised M8 gate u, du/dt = (gm2/Cp)(I5 - iref)/iref with I8 = iref exp(u), the settling aid that adds iref into Cp while pre_out is more than 0.3 V below vbl, the limit of pre_out, the preamplifier's closed-loop pole, and the shaper as a CR and an RC section with the amplifier's delay. For small signals it reduces to V/I = -sRf/(s²CfRf + s + gm2/Cp). Its inputs are strobe, leak_en, tp_step and the detector current i_in, and its outputs pre_out and sh_out.

The model bench fits the parameters at each corner from block runs of that corner: the ac transimpedance of the drawn core with its bias from the bias block at the corner (Rf, Cf with the loop-gain error, gm2/Cp and the closed-loop pole), its large-signal recovery after 40 fC and 100 fC (the pair's saturation current and the lowest pre_out), and the ac response of the shaper with its bias from the bias block (gain, the two time constants and the delay). It then compares the model with a 4 fC run of the whole channel and gives the model exactly the charge that this run injects. The bench writes the parameters into model_parameters.txt in its run folder (build/signoff/channel/spec/model/CORNER/), from which a simulation can take them as overrides of the model's parameters. The defaults in the model are the fit at tt.

The fitted parameters of the sign-off run of 2026-12-24, printed by ``python3 doc/results_table.py --model`` from the model bench's run folders, are:

.. generated by python3 doc/results_table.py --model from
   build/signoff/channel/spec/model/CORNER/model_parameters.txt; do not edit by hand

===================  =========  =======  =============  ================  =================  ==================  ===========  =======  =======  ==========
Corner               Rf (MOhm)  Cf (pF)  gm2/Cp (1/ms)  preamp pole (ns)  pair current (nA)  lowest pre_out (V)  shaper gain  CR (us)  RC (us)  delay (ns)
===================  =========  =======  =============  ================  =================  ==================  ===========  =======  =======  ==========
tt                   69.26      0.2067   2.64           36.36             0.9402             0.3686              -5.545       0.9588   0.9588   21.86     
ss_cold              70.54      0.2422   2.347          38.35             0.8492             0.3439              -5.528       1.177    1.177    25.52     
ss_hot               74.4       0.243    2.169          39.26             0.9411             0.4012              -5.557       1.216    1.216    25.61     
ff_cold              66.9       0.175    3.185          32.83             0.9312             0.3523              -5.545       0.7356   0.7356   18.33     
ss_hot_passives_low  74.74      0.1766   2.719          33.84             0.748              0.4251              -5.596       0.7118   0.7118   17.76     
===================  =========  =======  =============  ================  =================  ==================  ===========  =======  =======  ==========

At every corner the model's 4 fC peak is within 0.66% of the transistors' and its INL from 0.5 to 8 fC is at most 0.13% (signoff run of 2026-12-24). The transimpedance fit follows the extracted core within 1.5 to 1.8% rms from 100 Hz to 2 MHz and the shaper fit within 0.2% of its peak. The top-level wiring is not part of the block runs, so a slip there shows in the agreement: with vbl and vin_ref swapped at the core's instance the model misses the transistors by hundreds of percent (planted fault core_references_swapped). A slip inside a fitted block moves the fit: with the shaper follower drawn 2 um long where 0.2 um is meant, the fitted shaper gain at ss_cold falls to a quarter and the model misses the whole channel by 31% (planted fault follower_length_slip, model bench on a patched copy, 2026-12-23).

Curves
------

The plots were drawn by ``make plots`` (doc/plots.py) from runs that it started on 2026-12-24, with the core extracted and the other blocks as schematics. doc/plots.txt names the bench and corners of each.

.. figure:: pulse_shapes.png

   sh_out less its baseline for 0.5, 1, 2, 4 and 8 fC into the input at tt, whole channel with a 10 pF detector (bench plot_pulses). Each pulse peaks 0.99 us after the charge at about 9.3 mV/fC and swings about 12% of its peak below the baseline afterwards.

.. figure:: transimpedance.png

   \|pre_out / i_in\| from 10 Hz to 10 MHz at tt, ss_hot and ff_cold with 0 and 2 nA of detector leakage (bench plot_zt). It peaks at 72 to 79 MOhm between 2 and 4.5 kHz, and 2 nA of leakage raises the low-frequency corner and leaves the peak within 0.3%.

.. figure:: leakage_step.png

   pre_out after the detector leakage steps from 0 to 2 nA at tt, ss_hot and ss_cold (bench baseline). pre_out dips to 0.30 to 0.40 V, where the discharge path holds it, and settles within 1 mV of its final level 0.54 to 0.90 ms after the step.

.. figure:: enc.png

   Equivalent noise charge with no leakage for detector capacitances of 2 to 20 pF at tt and ss_hot (bench plot_enc), from .noise at sh_out over the 4 fC pulse height: 231 to 556 e rms at tt and 266 to 599 e rms at ss_hot, 340 and 375 e rms at 10 pF (the table under Noise gives each point). ngspice has no periodic noise analysis, and the figure is an estimate from .noise.

.. figure:: core_layout.png

   The drawn core, 184 um x 205 um (layout/core.tcl, picture by ``make layout-png`` from the GDS of 2026-12-23).

Limitations
-----------

The bias block, the shaper and the injector are not drawn, and their figures hold for schematics with estimated wire loads. The pre_out baseline spreads by more than the project's 5 mV row. sh_out rejects supply ripple near 100 kHz by 17.5 to 19.3 dB, short of the project's own 20 dB. The equivalent noise charge meets the specification's 500 e at every corner and crossing but misses the stretch goal of 350 e at ss_hot (375 e) and ss_hot_passives_low (354 e). The injected test charge is 3.71 to 5.10 fC over the corners, above the project's own 4.8 fC at ss_cold and ss_hot, while its ratio to Cf holds within about 1%. The model's settling-aid threshold, its upper limit of pre_out and the emulator current are design values and are not fitted, and the model has no discharge path, so its recovery from charges above some 60 fC is slower than the transistors'.
