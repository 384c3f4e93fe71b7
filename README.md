# alybaseline-frontend

alybaseline-frontend is a DC-coupled charge-sensitive channel for a radiation-detector readout chip, built as a hard analog macro in SKY130. A 10 pF detector with 0 to 2 nA of leakage feeds a folded-cascode preamplifier with a 0.2 pF MIM feedback capacitor and no feedback resistor. The capacitor is discharged by the weak-inversion voltage-to-current resistance circuit of H. Ikeda, *Electronics for Particle Measurement*, chapter 8 "Resistance circuit", section 8.2, extended with the integrating leakage-compensation loop of section 8.4. The loop returns the preamplifier output to its reference vbl whatever the detector leakage, which is the channel's headline figure. A CR-RC shaper around a two-stage Miller amplifier peaks at 1 us. A SystemVerilog test-mode sequencer fires bursts of test charge and switches a leakage emulator for production testers. Every figure is untrimmed.

```
              Cf 0.2 pF (MIM)
          +-----||-----------------+
          |   resistance circuit   |
          +--- iout    vsense <----+------------------+
          |   (MD, M1-M9, Cp 9 pF, |                  |
          |    start-up MSU,       |                  |
          |    settling aid MA*,   |                  |
          |    discharge path MO*) |                  |
  in -----+                        |   follower  Cd     Rd           Rs || Cs
 10 pF    +----[-  folded   ]------+-pre_out-[>]--||---/\/\---+---/\/\ || ---+
 + leak   |    [  cascode   ]  CC 0.55 pF                    |              |
          | +--[+  PMOS in  ]                                +---[- OTA ]---+--3k--sh_out
 injector-+ |                                          vsh ------[+ 2-st ]
 emulator-+ vin_f (pseudo-resistor filter of vin_ref, bypassed while pon is high)
          bias: constant-gm reference with start-up, ib_pre, ib_sh, vbl, vin_ref, vsh, pon
          test_sequencer: strobe, leak_en, busy
```

The core (preamplifier, resistance circuit, Cf and Cinj) is drawn in Magic and every figure of the channel below is simulated on its extracted netlist. The bias block, the shaper and the injector are simulated from their schematics.

## Results

The table below was printed by `python3 doc/results_table.py` from the runs of `signoff run signoff/channel.toml` (SIGNOFF OPEN, open only on pre_out_offset, supply_rejection_sh_out and injector_charge, which signoff/pending lists) and `signoff run signoff/core.toml` (SIGNOFF PASS) of 2026-12-24 in a clean checkout of the channel with the re-centred shaping time, the start-up run from 0 V and the test charge read through the drawn core. In every row of the channel the core is its extracted netlist (Magic, capacitance only) and the bias block, shaper and injector are their schematics. The rows shaper_inl and model_agreement come from the real-number model, fitted at that corner from block runs of the extracted core and the shaper, each with its bias from the bias block, and compared with a 4 fC run of the whole channel; the sequencer rows come from its RTL in Icarus and from the routed sequencer in OpenSTA. The rows up to sequencer_hold_slack and core_feedback_resistance hold locked limits of the specification; the rows from input_node_level to supply_rejection_sh_out are the project's own. A figure over mismatch stands in the column of the corner where it runs.

| Row | Unit | Limit | tt | ss_cold | ss_hot | ff_cold | ss_hot_passives_low | Netlist |
|---|---|---|---|---|---|---|---|---|
| enc | e rms | at most 500 | 340 | 334 | 375 | 314 | 354 | core extracted, other blocks schematic |
| enc_stretch (stretch) | e rms | at most 350 | 340 | 334 | 375 | 314 | 354 | core extracted, other blocks schematic |
| baseline_shift | mV | at most 10 | 0.528 | 0.875 | 1.2 | 0.475 | 0.576 | core extracted, other blocks schematic |
| feedback_resistance | MOhm | at least 40, at most 100 | 73.9 | 74 | 79.2 | 71.8 | 79.4 | core extracted, other blocks schematic |
| resistance_mismatch |  | at most 0.08 | 0.0241 (sigma/mean of 30 samples) |  |  |  |  | core extracted, other blocks schematic |
| shaper_inl | % | at most 1 | 0.0969 | 0.0877 | 0.0653 | 0.128 | 0.128 | model fitted from block runs, core extracted, other blocks schematic |
| preamp_phase_margin | deg | at least 55 | 71.6 | 70.1 | 71 | 72.4 | 74.1 | core extracted, other blocks schematic |
| supply_power | mW | at most 1 | 0.945 |  |  |  |  | core extracted, other blocks schematic |
| pulse_peak_time_typical | us | at least 0.95, at most 1.05 | 0.99 |  |  |  |  | core extracted, other blocks schematic |
| pulse_peak_time | us | at least 0.65, at most 1.35 | 0.99 | 1.21 | 1.24 | 0.768 | 0.749 | core extracted, other blocks schematic |
| shaper_phase_margin | deg | at least 55 | 63.3 | 58.7 | 64.3 | 64.7 | 66.9 | core extracted, other blocks schematic |
| leakage_loop_damping |  | at least 1 | 1.39 | 1.31 | 1.37 | 1.39 | 1.45 | core extracted, other blocks schematic |
| bias_startup | us | at most 20 | 5.78 | 6.3 | 6.35 | 5.16 | 5.37 | core extracted, other blocks schematic |
| baseline_startup | ms | at most 20 | 4.5 to 8.07 (ileak=0 and ileak=2n) | 5.57 to 9.47 (ileak=0 and ileak=2n) | 4.87 to 8.13 (ileak=0 and ileak=2n) | 4.77 to 7.72 (ileak=0 and ileak=2n) | 3.78 to 7.35 (ileak=0 and ileak=2n) | core extracted, other blocks schematic |
| model_agreement | % | at most 5 | 0.104 | 0.298 | 0.178 | 0.0883 | 0.658 | model fitted from block runs, core extracted, other blocks schematic |
| sequencer_bench |  | at most 0 | 0 |  |  |  |  | RTL in Icarus |
| sequencer_reset |  | at most 0 | 0 |  |  |  |  | RTL in Icarus |
| sequencer_route |  | at most 0 | 0 |  |  |  |  | routed sequencer in OpenSTA |
| sequencer_setup_slack | ns | at least 0 | 77.3 |  |  |  |  | routed sequencer in OpenSTA |
| sequencer_hold_slack | ns | at least 0 | 0.121 |  |  |  |  | routed sequencer in OpenSTA |
| input_node_level | V | at least 0.27, at most 0.35 | 0.307 | 0.299 | 0.296 | 0.318 | 0.304 | core extracted, other blocks schematic |
| tail_headroom | V | at least 0.2 | 0.541 | 0.393 | 0.522 | 0.586 | 0.486 | core extracted, other blocks schematic |
| m4_headroom | V | at least 0.15 | 0.351 | 0.231 | 0.356 | 0.373 | 0.341 | core extracted, other blocks schematic |
| cp_rule |  | at least 1 | 1.36 | 1.22 | 1.43 | 1.33 | 1.6 | core extracted, other blocks schematic |
| baseline_shift_mismatch | mV | at most 10 |  | 0.0261 to 1.03 (30 samples) |  |  |  | core extracted, other blocks schematic |
| saturation_margin | V | at least 0 | 0.0607 | 0.0646 | 0.0654 | 0.0568 | 0.0624 | core extracted, other blocks schematic |
| saturation_margin_low | V | at least 0 | 0.0587 | 0.064 | 0.0639 | 0.0543 | 0.0575 | core extracted, other blocks schematic |
| feedback_resistance_reference | MOhm | at least 40, at most 100 | 62.4 to 91.1 (iref=0.8n and iref=1.2n) | 62.7 to 90.7 (iref=0.8n and iref=1.2n) | 66.6 to 98 (iref=0.8n and iref=1.2n) | 60.9 to 88 (iref=0.8n and iref=1.2n) | 66.8 to 98.3 (iref=0.8n and iref=1.2n) | core extracted, other blocks schematic |
| baseline_shift_reference | mV | at most 10 | 0.342 to 0.449 (iref=0.8n and iref=1.2n) | 0.406 to 3.54 (iref=0.8n and iref=1.2n) | 0.711 to 2.81 (iref=0.8n and iref=1.2n) | 0.421 to 0.484 (iref=0.8n and iref=1.2n) | 0.475 to 0.665 (iref=0.8n and iref=1.2n) | core extracted, other blocks schematic |
| overload_overshoot | mV | at most 100 | 27.9 to 72.4 (ileak=0 and ileak=2n) | 29.5 to 76.5 (ileak=0 and ileak=2n) |  |  |  | core extracted, other blocks schematic |
| overload_recovery | ms | at most 1.5 | 0.291 to 0.454 (ileak=0 and ileak=2n) | 0.323 to 0.516 (ileak=0 and ileak=2n) |  |  |  | core extracted, other blocks schematic |
| fold_branch_spread |  | at most 0.1666 |  | 0.118 (sigma/mean of 30 samples) |  |  |  | core extracted, other blocks schematic |
| pulse_peak_time_typical_unloaded | us | at least 0.95, at most 1.05 | 0.963 (port_load=0) |  |  |  |  | core extracted, other blocks schematic |
| pulse_peak_time_unloaded | us | at least 0.65, at most 1.35 | 0.963 (port_load=0) | 1.18 (port_load=0) | 1.22 (port_load=0) | 0.744 (port_load=0) | 0.725 (port_load=0) | core extracted, other blocks schematic |
| test_charge | fC | at least 3.8, at most 4.2 | 4.04 | 4.04 | 4.04 | 4.05 | 4.01 | core extracted, other blocks schematic |
| injector_charge | fC | at least 3.2, at most 4.8 | 4.36 | 5.1 | 5.1 | 3.71 | 3.71 | core extracted, other blocks schematic |
| leakage_emulator_on | nA | at least 1.6, at most 2.4 | 2.04 | 1.99 | 2.05 | 2.05 | 2.05 | core extracted, other blocks schematic |
| leakage_emulator_off | pA | at most 50 | 1.54 | 1.42 | 1.49 | 1.67 | 1.49 | core extracted, other blocks schematic |
| detector_gain_change | % | at most 3 | 0.405 | 0.425 | 0.196 | 0.53 | 0.333 | core extracted, other blocks schematic |
| pre_out_offset | mV | at least -5, at most 5 | -3.66 to 8.27 (3sigma of 30 samples) |  |  |  |  | core extracted, other blocks schematic |
| sh_out_offset | mV | at least -10, at most 10 | -4.43 to 3.86 (3sigma of 30 samples) |  |  |  |  | core extracted, other blocks schematic |
| supply_rejection_pre_out | dB | at most -20 | -22.7 | -22.8 | -23.2 | -22 | -21.9 | core extracted, other blocks schematic |
| supply_rejection_sh_out | dB | at most -20 | -17.8 | -18.8 | -19.3 | -17.5 | -18.3 | core extracted, other blocks schematic |
| core_feedback_resistance | MOhm | at least 40, at most 100 | 69.1 | 70.6 | 74.5 | 66.5 | 74.5 | core extracted |

Missed, as listed in signoff/pending: pre_out_offset (-3.7 to 8.3 mV against the project's own 5 mV) and supply_rejection_sh_out (-17.5 to -19.3 dB against the project's own -20 dB), each out of reach after three attempts recorded in signoff/attempts and doc/design_notes.rst, injector_charge (3.71 to 5.10 fC through the drawn Cinj against the project's own 3.2 to 4.8 fC, while the Cinj to Cf ratio of test_charge holds), and the stretch goal of 350 e (375 e at ss_hot, 354 e at ss_hot_passives_low). The datasheet, doc/datasheet.rst, gives every row with its least and greatest figure, the model's parameters at each corner, the supply rejection, the test mode and the main curves.

## Blocks

| Block | Source | Contents |
|---|---|---|
| preamp | xschem/preamp.sch | folded cascode, PMOS input pair 2 x 800 um / 0.4 um in a well on its own tail, on a 400 uA tail source, 420 um / 4 um NMOS folding sinks degenerated by poly-resistor units, a sink reference of four tail units (MP1) and four sink fingers (MNR) drawn among the devices it is ratioed to, weak-inversion cascodes with a tracking cascode bias, 100 um / 1 um PMOS loads, filtered mirror gates, a 0.55 pF MIM compensation capacitor on pre_out, vin_ref filter through a pseudo-resistor with accumulation-mode capacitors and a replica copy pair |
| rescirc | xschem/rescirc.sch | MD, M1 to M9 of the resistance circuit on 10 um x 10 um units (MD, M1 and M9 as two 5 um x 10 um units each, common-centroid), M5/M6 40 um / 2 um, low-voltage cascode bias with its start-up MSU, settling aid that passes one iref into Cp while pre_out is far from its reference, a discharge path that takes a large charge off the input beyond the aid's trip, Cp of five 30 um x 30 um MIM units |
| core | spice/core.spice, layout/core.tcl | preamp, rescirc, and Cf as ten 3.01 um MIM units with Cinj an eleventh unit of the same array; the part that is drawn, 184 um x 205 um, picture in doc/core_layout.png |
| bias | xschem/bias.sch | constant-gm reference with start-up on 16 um x 16 um units, cascoded current outputs, vbl and vin_ref taps, vsh from a divider over its own diode leg, vbl and vsh filtered near 200 Hz, power-on signal pon |
| shaper_follower | xschem/shaper_follower.sch | PMOS source follower 240 um / 0.2 um (well on its source) that drives Cd, with a current source whose gate is filtered onto vdd |
| shaper_ota | xschem/shaper_ota.sch | two-stage Miller amplifier, 40 um / 1 um pair, 16 um / 1.5 um mirror, 0.9 pF and 27 kOhm compensation |
| shaper | spice/shaper.spice | follower, amplifier, Cd 5.9 pF and Rd 157 kOhm, Rs and Cs of the CR-RC network, output isolation of 3 kOhm |
| injector | xschem/injector.sch | transmission gates that switch the plate of the core's Cinj between tp_step and vss, leakage emulator of two mirror units steered into the input or to vss |
| channel | spice/channel.spice | the analog macro: core, bias, shaper, injector |
| test_sequencer | rtl/test_sequencer.sv | burst and leakage-emulator sequencer, through the stock OpenROAD flow on sky130_fd_sc_hd by flow/run.sh |
| model | model/channel_model.sv | real-number model of the preamplifier, the resistance circuit with its large-signal limits and the shaper, fitted at each corner from block runs by the model bench (benches/model_bench.py, model/fit.py) |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V, 0 to 70 C |
| in | analog in | detector node, the detector leakage flows into it |
| iref | analog in | 1 nA within 20% flowing into the macro, from a source that cannot drive the node above vdd (a PMOS mirror, as an on-chip reference) |
| tp_step | analog in | test-pulse level, 25 to 400 mV above vss for 0.5 to 8 fC |
| test_en | digital in | test mode |
| clk, rst_n | digital in | sequencer clock up to 10 MHz, asynchronous reset active low |
| burst_count[3:0] | digital in | strobes in a burst (0 fires none) |
| burst_gap[3:0] | digital in | strobe period of (burst_gap + 1) x 1024 clk, strobe high for half of it |
| leak_on | digital in | leakage emulator on while test_en is high |
| pre_out | analog out | preamplifier output, baseline vbl (0.7 V), falls for charge into in. Load at most 0.5 pF and at least 10 MOhm |
| sh_out | analog out | shaper output, baseline vsh (0.9 V), rises for charge into in. Load from none to 5 pF and at least 1 MOhm |
| busy | digital out | a burst or a settling wait is in progress |

The leakage emulator sources 2 x iref into in, as detector leakage does, because the compensation loop can remove at most iref from the input. After every reset, and for 2^15 clk after leak_en falls, the sequencer holds busy high while the baseline settles. From a dead supply, with every node at 0 V, pre_out settles to within 10 mV of its baseline in 3.8 to 9.5 ms at the five corners with 0 or 2 nA of leakage, and in 2.6 to 7.1 ms after a power cycle of 10 ms (row baseline_startup, signoff run of 2026-12-24). The sequencer's post-reset wait of 2^15 clk ends before that, so a tester must wait 9.5 ms after power-up before it trusts the baseline. Mismatch samples were not run for this figure.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the chip machine image, with ngspice 45 (XSPICE and d_cosim with Icarus), xschem, Magic, netgen, KLayout, Icarus Verilog 13, Yosys, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, and the sky130A process kit under $PDK_ROOT. Two configurations are signed off:

- `signoff run signoff/core.toml` checks the drawn core: DRC in KLayout and Magic, LVS in netgen against the core's schematic, capacitance extraction, the locked row core_feedback_resistance on the extracted core (bench core_zt), and a planted layout fault.
- `signoff run signoff/channel.toml` simulates every bench of the channel, with the core extracted, at the five corners tt, ss_cold, ss_hot, ff_cold and ss_hot_passives_low and over fixed-seed mismatch, and holds each figure to the locked limits in signoff/channel.limits.toml and to the project's own rows.

The last line of each run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which the test command prints.

## Use

Run the channel's main job, a burst of three 4 fC strobes through the whole channel with its sequencer at the typical corner, and print its figures:

    make demo

Take the sequencer through the OpenROAD flow on sky130_fd_sc_hd in build/flow and print its routing violations and its worst setup and hold slack over the slow and fast corners (the flow bench):

    make flow

Run the tests and both sign-offs, as CI does:

    make check

`make check` builds the netlists from the xschem sources, the core's GDS from its Magic script and the sequencer for d_cosim, runs the Icarus test of the sequencer, the sequencer bench around the real-number model and the tests of the measurement code, runs `signoff run` on each configuration in signoff/ and prints signoff/pending.

Records outside CI, which gate nothing and are kept in doc/design_notes.rst with their run dates:

    make overload     100 fC and 1 pC through 100 fF at tt and ss_cold, recovery of pre_out and sh_out to 1 mV after 100 fC, overshoot and recovery to 10 mV after 1 pC at 0 and 2 nA
    make crossings    each block's shortest bench at the crossings of process with supply, temperature and passives
    make layout-png   the picture of the drawn core, doc/core_layout.png, from its GDS
    make leak-on      the whole channel with leak_on set at tt and ss_hot, pre_out through the leakage wait and after it, the pulse heights, the edges of leak_en and busy
    make linearity    the model, fitted at each corner, from 0.5 to 30 fC, after leakage steps to 2.5 nA, after 100 fC and with 4 fC at 50 kHz

The datasheet plots in doc/ are drawn by `make plots` from runs that it starts, with the core extracted. The benches plot_pulses, plot_zt and plot_enc in signoff/channel.toml serve the plots alone and gate nothing, and the leakage-step plot reuses the baseline bench. The target installs matplotlib into a virtual environment under build/ and runs doc/plots.py, which stops with an error if a run fails or a data file is missing or unreadable. doc/plots.txt lists the bench, corners and date of the runs behind each plot. The picture of the core is left to `make layout-png`.

| Plot | Bench | Corners |
|---|---|---|
| doc/pulse_shapes.png | plot_pulses | tt |
| doc/transimpedance.png | plot_zt | tt, ss_hot, ff_cold |
| doc/leakage_step.png | baseline | tt, ss_hot, ss_cold |
| doc/enc.png | plot_enc | tt, ss_hot |

## Documents

doc/datasheet.rst is the reference manual of the macro: ports and loads, the electrical characteristics at every corner, the test mode, power-up and overload, the model and the main curves. doc/design_review.rst holds the reviews of the plan and of the landed channel with the case, fix and covering run of each finding; doc/design_notes.rst the failures met in design with their causes and fixes, the attempts at the rows still missed, and the records of the crossings, overload, leak_on and model runs.
