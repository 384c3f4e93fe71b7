# alybaseline-frontend

alybaseline-frontend is a DC-coupled charge-sensitive channel for a radiation-detector readout chip, built as a hard analog macro in SKY130. A 10 pF detector with 0 to 2 nA of leakage feeds a folded-cascode preamplifier with a 0.2 pF MIM feedback capacitor and no feedback resistor. The capacitor is discharged by the weak-inversion voltage-to-current resistance circuit of H. Ikeda, *Electronics for Particle Measurement*, chapter 8 "Resistance circuit", section 8.2, extended with the integrating leakage-compensation loop of section 8.4. The loop returns the preamplifier output to its reference vbl whatever the detector leakage, which is the channel's headline figure. A CR-RC shaper around a two-stage Miller amplifier peaks at 1 us. A SystemVerilog test-mode sequencer fires bursts of test charge and switches a leakage emulator for production testers. Every figure is untrimmed.

```
              Cf 0.2 pF (MIM)
          +-----||-----------------+
          |   resistance circuit   |
          +--- iout    vsense <----+
          |   (MD, M1-M9, Cp 9 pF) |
  in -----+                        |        Cd     Rd          Rs || Cs
 10 pF    +----[-  folded   ]------+-pre_out-||---/\/\---+---/\/\ || ---+
 + leak   |    [  cascode   ]                            |              |
          | +--[+  PMOS in  ]                            +---[- OTA ]---+--3k--sh_out
 injector-+ |                                      vsh ------[+ 2-st ]
 emulator-+ vin_f (pseudo-resistor filter of vin_ref, bypassed while pon is high)
          bias: constant-gm reference with start-up, ib_pre, ib_sh, vbl, vin_ref, vsh, pon
          test_sequencer: strobe, leak_en, busy
```

## Blocks

| Block | Source | Contents |
|---|---|---|
| preamp | xschem/preamp.sch | folded cascode, PMOS input pair 2 x 600 um / 0.5 um on a 320 uA tail, degenerated 8 um NMOS sinks, cascoded PMOS load, vin_ref pseudo-resistor filter |
| rescirc | xschem/rescirc.sch | MD, M1 to M9 of the resistance circuit, 10 um x 10 um mirror units, low-voltage cascode bias, Cp of five MIM units |
| bias | xschem/bias.sch | constant-gm reference with start-up, cascoded current outputs, vbl, vin_ref and vsh taps, power-on signal pon |
| shaper_ota | xschem/shaper_ota.sch | two-stage Miller amplifier with a zero resistor |
| injector | xschem/injector.sch | Cinj switched by transmission gates, leakage emulator of two mirror units steered into the input or to vss |
| core | spice/core.spice | preamp, rescirc and Cf, the part that is drawn |
| shaper | spice/shaper.spice | shaper_ota with Cd, Rd, Rs, Cs and the output isolation |
| channel | spice/channel.spice | the analog macro: core, bias, shaper, injector |
| test_sequencer | rtl/test_sequencer.sv | burst and leakage-emulator sequencer |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V, 0 to 70 C |
| in | analog in | detector node, the detector leakage flows into it |
| iref | analog in | 1 nA reference current flowing into the macro |
| tp_step | analog in | test-pulse level, 25 to 400 mV above vss for 0.5 to 8 fC |
| test_en | digital in | test mode |
| clk, rst_n | digital in | sequencer clock up to 10 MHz, asynchronous reset active low |
| burst_count[3:0] | digital in | strobes in a burst (0 fires none) |
| burst_gap[3:0] | digital in | strobe period of (burst_gap + 1) x 1024 clk, strobe high for half of it |
| leak_on | digital in | leakage emulator on while test_en is high |
| pre_out | analog out | preamplifier output, baseline vbl (0.7 V), falls for charge into in. Load at most 0.5 pF and at least 10 MOhm |
| sh_out | analog out | shaper output, baseline vsh (0.9 V), rises for charge into in. Load from none to 5 pF and at least 1 MOhm |
| busy | digital out | a burst or a settling wait is in progress |

The leakage emulator sources 2 x iref into in, as detector leakage does, because the compensation loop can remove at most iref from the input. After every reset, and for 2^15 clk after leak_en falls, the sequencer holds busy high while the baseline settles.

## Results

All figures below come from one run of `signoff run signoff/channel.toml` on 2026-12-23, on the schematic netlists of every block with their estimated wire loads (no block is drawn yet). The first twelve rows hold locked limits of the specification, and the last seven are rows of the project's own.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Equivalent noise charge, zero leakage (e rms) | at most 500 | 437 | 452 | 453 | 426 |
| Baseline shift 1 ms after a 0 to 2 nA leakage step (mV) | at most 10 | 0.52 | 3.13 | 4.14 | 0.34 |
| Effective feedback resistance (MOhm) | 40 to 100 | 77.4 | 78.7 | 81.5 | 76.4 |
| Feedback resistance sigma/mean, 30 fixed-seed mismatch samples | at most 0.08 | 0.022 | | | |
| Preamplifier phase margin (deg) | at least 55 | 90.1 | 88.4 | 88.8 | 91.8 |
| Supply power (mW) | at most 1 | 0.801 | | | |
| Peak time of the last pulse of a 4 fC burst (us), typical row | 0.95 to 1.05 | 0.986 | | | |
| Peak time of the last pulse of a 4 fC burst (us) | 0.65 to 1.35 | 0.986 | 1.187 | 1.223 | 0.780 |
| Shaper amplifier phase margin (deg) | at least 55 | 80.5 | 72.0 | 80.5 | 84.8 |
| Leakage loop damping ratio at 2.5 nA | at least 1 | 1.33 | 1.28 | 1.35 | 1.29 |
| Bias start-up time (us) | at most 20 | 0.51 | 0.63 | 0.62 | 0.39 |
| Sequencer outputs unknown after reset (Icarus) | 0 | 0 | | | |
| Input node dc level (V) | 0.27 to 0.35 | 0.311 | 0.305 | 0.302 | 0.321 |
| Input-pair tail headroom (V) | at least 0.2 | 0.41 | 0.29 | 0.39 | 0.45 |
| M4 headroom (V) | at least 0.15 | 0.33 | 0.21 | 0.33 | 0.36 |
| Test charge through the channel at tp_step = 0.2 V (fC) | 3.4 to 4.6 | 4.01 | 4.23 | 4.20 | 3.82 |
| Injector charge at tp_step = 0.2 V (fC) | 3.2 to 4.8 | 3.99 | 4.73 | 4.73 | 3.34 |
| Leakage emulator current, on (nA) | 1.6 to 2.4 | 2.04 | 1.99 | 2.05 | 2.05 |
| Leakage emulator current, off (pA) | at most 50 | 1.5 | 1.4 | 1.5 | 1.7 |

The stretch goal of 350 e is missed at every corner. The shaper's integral nonlinearity, the model's agreement, the loop start-up, the sequencer's bench around the model and its OpenROAD flow are not built yet and stand in signoff/pending, with the drawn core and the datasheet.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the chip machine image, with ngspice 45 (XSPICE and d_cosim with Icarus), xschem, Icarus Verilog 13, Yosys and the sky130A process kit under $PDK_ROOT. `signoff run signoff/channel.toml` simulates every bench at the corners tt, ss_cold, ss_hot and ff_cold and holds each figure to the locked limits in signoff/channel.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which the test command prints.

## Use

Run the channel's main job, a burst of three 4 fC strobes through the whole channel with its sequencer at the typical corner, and print its figures:

    make demo

Run the tests and the whole sign-off, as CI does:

    make check

`make check` builds the netlists from the xschem sources and the sequencer for d_cosim, runs the Icarus test of the sequencer and the tests of the measurement code, runs `signoff run` on each configuration in signoff/ and prints signoff/pending.

## Documents

doc/design_review.rst holds the review of the plan, doc/design_notes.rst the failures met in design with their causes and fixes.
