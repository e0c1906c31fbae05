# kinrx receive front end

kinrx is the receive front end of a 2.4 GHz Bluetooth Low Energy transceiver on IHP SG13G2. A
step-up transformer, resonated at 2.44 GHz by a small MIM tank, drives two rppd series resistors,
whose current a zero-bias NMOS quadrature switch quad commutates into the virtual grounds of two
low-impedance baseband TIAs. The gain is set by the ratio of the TIA feedback resistor to the
series resistors. A shunt across each TIA's inputs (an rppd into a floating MIM and NMOS
capacitors to VSS) is low at blocker offsets and high inside the channel, so it takes the mixer
current where the amplifier's loop has run out of gain. A low range shunts the tank with a
switched rppd and leaves the TIAs untouched. A rate pin selects the 1 Mbps or the 2 Mbps channel
by switching 56% of each feedback capacitor out, which doubles the channel corner.
The receiver draws 0.73 mA from 1.2 V at the typical corner and under 1 uA with EN low.

```
                    xfmr (model)            kinrx_core (drawn)
 ANT_P ──┐  1.56 nH : 11.6 nH  ┌── RF_P ─┬──[Rs 655]── legp ─┐  8 NMOS     ┌─ IFI ─ TIA I ─┬─ BBI_P/N
 ANT_N ──┘      k = 0.85       └── RF_N ─┤  tank MIM         ├─ switches ──┤        CMFB I ┘
                                          ├──[Rs 655]── legn ─┘  LO_0..270  └─ IFQ ─ TIA Q ─┬─ BBQ_P/N
                                          └── atten (rppd + NMOS, on in the low range)  CMFB Q ┘
   EN, RANGE, RATE ── ctrl (kit cells) ── bias (drawn: constant-gm, start-up, VCMREF) ── IB_TIA (both tails), CMFB currents
                      └── ATT_ON, CF_ON (56% of each Cf in 1 Mbps), BIAS_EN (standby pull-ups) to the core
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| ANT_P, ANT_N | input | antenna, 100 ohm differential, through the transformer's 2-turn winding |
| LO_0, LO_90, LO_180, LO_270 | input | four 25% LO phases, rail to rail, 50% points a quarter period apart |
| RANGE | input | high selects the high gain range, low the low range (attenuator on) |
| EN | input | high enables the receiver; low turns every current source off, holds every PMOS mirror gate at VDD and opens the attenuator |
| RATE | input | low selects the 1 Mbps channel (480 to 900 kHz corner), high the 2 Mbps channel (960 to 1,800 kHz) |
| BBI_P, BBI_N | output | I baseband, differential, common mode about 0.46 V |
| BBQ_P, BBQ_N | output | Q baseband, differential |
| VDD, VSS | supply | 1.2 V nominal |

EN, RANGE and RATE come from SoC control registers, and EN must reset low.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| LO frequency | 2.40 | 2.44 | 2.48 | GHz |
| LO edges (10 to 90%), through 50 ohm | | 20 | | ps |
| Load on each baseband output | | 100 | | fF |

The figures below hold at four locked corners: typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V,
-40 C, worst-case passives), slow_hot (ss, 1.08 V, 85 C, worst-case passives) and fast_hot (ff,
1.32 V, 85 C, best-case passives), and the tables give each corner in a column. The core (mixer,
attenuator, TIAs and CMFBs) and the bias generator are simulated from their extracted layouts,
and the control and the transformer model as schematics; such figures are marked "extracted". Figures marked
"model" come from the Verilog-A model, which the model bench fits at each corner. Every figure
comes from `bash .ci/run` in a fresh clone of commit 16fe6f7, unless another run is named.

## Electrical characteristics

Conversion gain is the baseband differential amplitude over the amplitude at the matched antenna
port (half the source EMF), for a -50 dBm tone 10 MHz above the LO. Following the specification,
the baseband current at 10 MHz is referred through the TIA transimpedance at 100 kHz.

| Parameter | Conditions | typ | slow_cold | slow_hot | fast_hot | Unit | Specification | Source |
|---|---|---|---|---|---|---|---|---|
| Conversion gain, high range | -50 dBm, 10 MHz above the LO | 19.53 to 19.61 | 18.57 to 18.58 | 19.04 to 19.21 | 19.58 to 19.60 | dB | 12 to 22 | extracted core |
| Range step, low below high | same tone | 11.18 to 11.22 | 10.38 to 10.41 | 10.32 to 10.37 | 11.77 to 11.79 | dB | 9 to 15 | extracted core |
| I/Q phase | same tone | 90.37 | 89.99 | 88.88 | 90.35 | deg | 85 to 95 | extracted core |
| I/Q gain difference | same tone | 0.075 | 0.017 | 0.166 | 0.025 | dB | at most 1 | extracted core |
| I/Q phase, 6 mismatch samples | typ | 89.45 to 91.09 |  |  |  | deg | 85 to 95 | extracted core |
| I minus Q transimpedance phase at 10 MHz, mean +/- 3 sigma of 100 samples |  | -1.08 to 1.19 | -1.59 to 1.80 | -0.86 to 0.95 | -0.91 to 0.97 | deg | within +/-3 (project row) | extracted core |
| DC current in a mixer switch | LO running | 0.094 | 0.073 | 0.044 | 0.126 | uA | at most 1 | extracted core |
| DC current in a mixer switch, 6 mismatch samples | typ | 0.117 to 0.508 |  |  |  | uA | at most 1 (project row) | extracted core |
| Channel-filter corner, both ranges | baseband fixture | 641 to 684 | 521 to 550 | 530 to 562 | 797 to 853 | kHz | 480 to 900 | extracted core |
| TIA loop phase margin, every state |  | 65.3 to 86.2 | 62.0 to 87.5 | 61.1 to 84.6 | 66.3 to 85.0 | deg | at least 55 | extracted core |
| Common-mode loop phase margin |  | 77.1 | 76.7 | 79.4 | 76.7 | deg | at least 55 | extracted core |
| Noise figure, 10 to 500 kHz, estimate | high range | 16.20 | 16.27 | 17.66 | 16.53 | dB | at most 20 (16 stretch) | extracted core |
| Differential S11, 2.40 / 2.44 / 2.48 GHz | high range, typ | -13.5 to -11.4 |  |  |  | dB | at most -10 (stretch) | extracted core |
| Supply current, EN high | LO running | 0.730 | 0.481 | 0.727 | 1.090 | mA | at most 1.0 at typ | extracted core |
| Supply current, EN low | LO stopped | 0.0311 | 0.0007 | 0.0868 | 0.6875 | uA | at most 1.0 (project row) | extracted core |
| Bias reference current after start-up | VDD ramps of 10 ns and 10 us | 10.04 | 6.83 | 10.28 | 14.64 | uA | at least 2 | extracted core |
| Start-up time, EN high until the reference is within 5% and every output within 10 mV | outputs held at VDD until EN | 4.28 | 5.81 | 4.45 | 2.83 | us | none (datasheet figure) | extracted core |
| Model against transistors, conversion gain |  | 0.553 | 0.643 | 0.617 | 0.491 | dB | at most 1 | model |
| Input P1dB, low range | lower of tones 250 kHz and 1 MHz above the LO, typ | -3.80 |  |  |  | dBm | at least -10 | model |

The table is printed by `scripts/datasheet_table.py` from that run's folder. Each corner gives
one value, or the spread of several (both channels, both ranges, every loop state, mismatch
samples or sweep points). "Extracted core" means the extracted kinrx_core with the other blocks as
schematics. The supply current with EN high binds only at typ. The TIA margin's lowest state is
the LO stopped, where only the input shunt holds it. The core-alone filter bench of
signoff/core.toml takes typical bias at every corner; the receiver's filter row above runs the
bias block at each corner.

The noise figure is an estimate from .noise with the I switches held on, referred to the antenna
through the conversion gain that the specification's method reads at the 10 MHz offset (the
conversion deck, run beside the fixture). Referred through the in-channel passband gain below,
it would read lower by the difference of the two gains. The input shunt lowers the estimate
because it raises the current that the method reads at 10 MHz; inside the channel it changes
the gain little and raises the fixture's output noise at slow_hot by 1.6%, so a figure referred
through the in-channel gain gains nothing from it (design review AR-12).

In the 2 Mbps mode (RATE high) on the same run and in `make rate2m` (commit 688fd81):

| Parameter | Conditions | typ | slow_cold | slow_hot | fast_hot | Unit | Specification | Source |
|---|---|---|---|---|---|---|---|---|
| Channel-filter corner, both ranges | baseband fixture | 1,242 to 1,409 | 977 to 1,108 | 1,006 to 1,133 | 1,562 to 1,761 | kHz | 960 to 1,800 (project row) | extracted core |
| TIA loop phase margin, every state | | 64.8 | 69.2 | 60.8 | 63.9 | deg | at least 55 (project row) | extracted core |
| Common-mode loop phase margin | | 85.1 | 83.9 | 87.5 | 84.1 | deg | at least 55 (project row) | extracted core |
| Conversion gain, high range | -50 dBm, 10 MHz above the LO | 19.50 to 19.55 | 18.56 to 18.57 | 19.05 to 19.21 | 19.57 to 19.58 | dB | 12 to 22 (project row) | extracted core, make rate2m |
| Range step, low below high | same tone | 11.18 to 11.21 | 10.39 to 10.40 | 10.30 to 10.33 | 11.76 to 11.77 | dB | 9 to 15 (project row) | extracted core, make rate2m |
| I/Q phase / gain difference | same tone | 90.37 / 0.046 | 89.94 / 0.017 | 89.86 / 0.161 | 90.51 / 0.010 | deg / dB | 85 to 95 / at most 1 | extracted core, make rate2m |
| Noise figure, 10 kHz to 1 MHz, estimate | high range, referred through the 2 Mbps gain | 16.52 | 16.21 | 18.08 | 16.86 | dB | at most 20 (project row) | extracted core, make rate2m |
| Channel corner in operation, high / low range | first order through 600 kHz and 1.2 MHz | 1,041 / 1,014 | not run | not run | not run | kHz | 960 to 1,800 | extracted core, `signoff sim bench/inchannel.toml inchannel --corner typ --at rate=1` at 375ed43 |

## Gain in the channel

The specification reads conversion gain at a 10 MHz offset, where the TIA inputs present several
hundred ohm, and its channel corner in a fixture with the I switches held on. `make inchannel`
runs the receiver itself with two -50 dBm tones 300 kHz and 1 MHz above the LO, 4 us in each
range, and fits a first-order response through the two tones (run once on the finished circuit,
commit c9aeb1e, core and bias extracted; the model with each corner's committed card of acc5861;
the 10 MHz and fixture rows from the CI run of acc5861).

| Parameter | Method | typ | slow_cold | slow_hot | fast_hot | Unit | Specification's range | Source |
|---|---|---|---|---|---|---|---|---|
| Conversion gain, high range | 10 MHz offset, the specification's | 19.53 to 19.61 | 18.57 to 18.58 | 19.05 to 19.21 | 19.58 to 19.60 | dB | 12 to 22 | extracted core |
| Conversion gain, high range | in the channel, passband | 21.32 | 21.19 to 21.22 | 20.88 to 20.89 | 21.01 | dB | 12 to 22 | extracted core |
| Range step | 10 MHz offset, the specification's | 11.18 to 11.22 | 10.38 to 10.41 | 10.32 to 10.38 | 11.76 to 11.79 | dB | 9 to 15 | extracted core |
| Range step | in the channel, passband | 11.23 | 10.44 to 10.47 | 10.41 to 10.43 | 11.73 | dB | 9 to 15 | extracted core |
| Channel corner, both ranges | fixture, I switches held on | 642 to 685 | 522 to 551 | 531 to 563 | 799 to 854 | kHz | 480 to 900 | extracted core |
| Channel corner, high / low range | in the channel, first order | 623 / 611 to 612 | 492 to 494 / 487 | 488 to 489 / 486 | 815 / 794 to 795 | kHz | 480 to 900 | extracted core |
| I/Q phase | in the channel, both tones and ranges | 89.99 to 90.02 | 89.99 to 90.10 | 89.91 to 90.09 | 89.99 to 90.00 | deg | 85 to 95 | extracted core |
| I/Q gain difference | in the channel, both tones and ranges | at most 0.004 | at most 0.020 | at most 0.009 | at most 0.003 | dB | at most 1 | extracted core |
| Conversion gain, high range | in the channel, passband | 20.62 | 20.39 | 20.00 | 20.45 | dB | | model |
| Range step | in the channel, passband | 11.55 | 10.52 | 10.61 to 10.62 | 12.21 | dB | | model |
| Channel corner, high / low range | in the channel, first order | 608 / 607 | 480 / 477 | 485 / 481 | 781 / 787 | kHz | | model |

The input shunt brings the 10 MHz reading to within 1.4 to 2.6 dB of the gain in the channel,
against 3.3 to 3.8 dB before. The model's corner at slow_cold in the low range, 477 kHz, lies
below the 480 kHz of its project row and stands in the pending list.

The two tones' phases differ by up to 12 deg more than a single pole gives, so the first-order
corner depends a little on the tones chosen.

## Other characteristics

| Parameter | Conditions | Value | Source |
|---|---|---|---|
| Load on each LO pin | running mixer | 102 to 121 fF over the corners (115 fF at typ) | extracted core, the model bench's mixer runs (`c_lo` of the cards), CI run of 16fe6f7 |
| Baseband output impedance, differential | typ, EN high | 620 ohm at 100 kHz, 1.42 kohm at 10 MHz | extracted core, same review run (design review MC-4) |
| Baseband outputs with EN low | typ | float at about 0.17 V through about 60 kohm | extracted core, same review run (design review MC-3) |
| Start-up time | EN high until the reference is within 5% and every output within 10 mV, outputs held at VDD until EN, two of the four cases at each rate | 2.83 to 5.81 us over the corners (table above) | extracted core, start-up bench, CI run of 16fe6f7 |
| Antenna DC path | | 3.2 ohm between ANT_P and ANT_N (the primary), none to ground | transformer model |

## Control logic

The decode (BIAS_EN = EN, BIAS_ENB = not EN, ATT_ON = EN and not RANGE, CF_ON = EN and not RATE)
is `rtl/kinrx_ctrl.sv`, synthesised, placed and routed by the stock OpenROAD flow with the kit's
slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries and a 5% derate. It is timed against a
50 MHz virtual clock, the SoC control clock that drives EN, RANGE and RATE, with 0.25 ns of
uncertainty, input delays of 6.0 ns (max) and 0.5 ns (min) from a `buf_1`, and output delays of
4.0 ns (max) and 0 ns (min). Nothing samples the outputs, but they must settle within the cycle.
The outputs carry the loads of the core and the bias block, up to 0.55 pF on ATT_ON and CF_ON
(CF_ON measures 0.33 pF). The routed block holds ten cells (85.3 um2), which `circuit/ctrl.sp`
repeats for the transistor benches.

| Figure | Value | Source |
|---|---|---|
| Testbench on the RTL and the synthesised gates, failed checks | 0 (1,159 checks each) | RTL, gates (Icarus) |
| Reset test, unknown outputs | 0 | RTL, gates (Icarus) |
| Worst setup slack, slow / fast | 8.03 / 9.04 ns | routed layout with its parasitics, flow bench run of commit ba08998 |
| Worst slack, hold included, slow / fast | 0.57 / 0.38 ns | routed layout with its parasitics |
| Routing, DRC, antenna and electrical violations | 0 | routed layout |

LVS of the routed decode was not run (the flow's `make lvs` fails as installed), and the density
rules are left to the chip's fill.

## Behavioural model

`model/kinrx.va` (OpenVAF) follows the signal path: a Norton IF current per range with the running
mixer's output resistance and capacitance, a network for the TIA's input impedance that divides
that current towards the 10 MHz offset, the transimpedance as a second-order low-pass (a second
set for RATE high), an output stage that
limits the current it drives into its load, and the added noise referred to the antenna port,
white and 1/f. The README shows how to use it in a deck. The model bench fits it at each corner
from block benches: the TIA bench (transimpedance, input impedance, DC transfer and compression
at 250 kHz and 1 MHz, every switch off), the mixer bench (antenna source, transformer, attenuator
and the schematic mixer with the LO running, loaded by the fitted input network) and the noise
fixture. It then compares the model with one transistor transient in the conversion stimulus.
The fitted cards of the locked corners are committed in `model/cards/` (`make cards`). The table
gives the fit of the CI run.

| Parameter | typ | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| zt | 1.496e+04 | 1.631e+04 | 1.659e+04 | 1.362e+04 |
| f_tia | 1.542e+06 | 1.57e+06 | 1.234e+06 | 1.787e+06 |
| q_tia | 0.4408 | 0.3602 | 0.4516 | 0.46 |
| zt_fast | 1.462e+04 | 1.585e+04 | 1.637e+04 | 1.337e+04 |
| f_tia_fast | 1.775e+06 | 1.874e+06 | 1.406e+06 | 2.04e+06 |
| q_tia_fast | 0.7882 | 0.6582 | 0.8349 | 0.8138 |
| zin_r1 | 514.4 | 575.1 | 651.1 | 63 |
| zin_l1 | 9.883e-06 | 1.534e-05 | 2.199e-05 | 6.731e-05 |
| zin_r2 | 187.9 | 388.7 | 366.7 | 504.2 |
| zin_c1 | 5.549e-11 | 3.515e-11 | 6.016e-11 | 5.908e-11 |
| zin_r3 | 73.01 | 72.66 | 102.2 | 1974 |
| zin_l3 | 0.0001191 | 0.0001555 | 0.000183 | 0.0001247 |
| zin_r4 | 149 | 119.6 | 159.2 | 140.2 |
| gm_high | 0.0009431 | 0.0008719 | 0.0008118 | 0.00101 |
| r_mix_high | 1221 | 1307 | 1400 | 1166 |
| c_mix_high | 8.313e-12 | 7.872e-12 | 7.554e-12 | 7.811e-12 |
| r_ant_high | 66.08 | 63.65 | 65.48 | 59.99 |
| x_ant_high | 14.85 | -1.138 | -0.7583 | 29.56 |
| gm_low | 0.000599 | 0.000583 | 0.0005392 | 0.0006249 |
| r_mix_low | 1322 | 1325 | 1416 | 1336 |
| c_mix_low | 5.592e-12 | 7.59e-12 | 5.602e-12 | 5.677e-12 |
| r_ant_low | 16.11 | 17.3 | 17.6 | 15.04 |
| x_ant_low | 11.07 | 10.95 | 11.09 | 11.04 |
| r_ant_off | 68.14 | 60.67 | 62.08 | 68.76 |
| x_ant_off | 4.78 | -7.764 | -7.424 | 20.3 |
| f_ant | 2.45e+09 | 2.45e+09 | 2.45e+09 | 2.45e+09 |
| c_lo | 1.149e-13 | 1.094e-13 | 1.023e-13 | 1.209e-13 |
| mixing | 0.4467 | 0.4468 | 0.447 | 0.4465 |
| tau_xfmr | 3.871e-10 | 3.82e-10 | 3.903e-10 | 3.956e-10 |
| t_start | 1.843e-06 | 1.7e-06 | 2.312e-06 | 1.939e-06 |
| swing | 1.178 | 0.9049 | 1.231 | 1.443 |
| load_tau | 1.791e-07 | 1.91e-07 | 2.7e-07 | 2.019e-07 |
| vcm | 0.4646 | 0.3436 | 0.5268 | 0.6121 |
| idd | 0.0007296 | 0.0004804 | 0.0007272 | 0.001089 |
| noise_white | 2.734e-17 | 2.5e-17 | 4.338e-17 | 2.911e-17 |
| noise_corner | 5816 | 5913 | 5801 | 5958 |
| noise_white_low | 5.719e-16 | 3.943e-16 | 6.739e-16 | 7.242e-16 |
| noise_corner_low | 6880 | 6890 | 6871 | 7072 |
| gain_error_db | 0.5529 | 0.6432 | 0.6168 | 0.4914 |
| p1db_low_dbm | -3.805 | -6.932 | -3.827 | -1.66 |

gm is the IF current per volt at the port, r_mix and c_mix the running mixer's differential output
resistance and capacitance at baseband, zin_* the TIA input network, zt, f_tia and q_tia the
transimpedance at DC and its second-order response (the `_fast` set for RATE high), r_ant_* and
x_ant_* the antenna impedance in each range and with EN low, c_lo the LO pin load, t_start the
start-up time, swing and load_tau the output stage's limit and time constant,
vcm the output common mode, idd the supply current with EN high, and noise_white (V^2/Hz at the
port) and noise_corner (Hz) the added noise, each for both ranges where named. gain_error_db and
p1db_low_dbm are the model bench's figures at each corner; the specification judges P1dB at typ
alone.

The model's gain is a prediction from the block benches. It reads 0.49 to 0.64 dB below the
transistors by the specification's method, because the mixer bench does (its schematic switches
and a passive stand-in for the TIA above about 20 MHz). It follows the antenna impedance in each
range and with EN low and blocks baseband signals from the antenna with the LO static. It scales
its mixing by the supply, so a lower LO costs it more gain than the transistors.

## Linearity

The in-channel IIP3 comes from two equal tones 150 and 450 kHz above the LO (300 and 900 kHz at
2 Mbps), with the 3:1 extrapolation from one level 20 dB under it. Blocking is the level of a
blocker 3 or 10 MHz from the LO that takes 1 dB off the gain of a -60 dBm wanted tone 500 kHz
above the LO (1 MHz at 2 Mbps). Levels are the available power at the 100 ohm antenna port. The
figures are the model's, each corner's committed card (`make linearity`'s model step,
`signoff sim bench/linearity.toml linearity_model` at 16fe6f7, four corners at once; the low range at slow_hot in the
2 Mbps mode stopped because its search found no growing loss):

| Corner | Range | Mode | IIP3 (dBm) | IM3 slope (dB/dB) | Blocking at 3 MHz (dBm) | Blocking at 10 MHz (dBm) | Gain at the wanted tone, no blocker (dB) |
|---|---|---|---|---|---|---|---|
| typ | high | 1 Mbps | -6.57 | 3.22 | -12.25 | -4.48 | 18.40 |
| typ | low | 1 Mbps | 5.97 | 2.93 | -0.96 | 6.74 | 6.87 |
| typ | high | 2 Mbps | -7.25 | 3.46 | -17.49 | -7.07 | 18.62 |
| typ | low | 2 Mbps | 4.44 | 2.86 | -6.00 | 4.03 | 7.15 |
| slow_cold | high | 1 Mbps | -8.46 | 3.17 | -14.37 | -7.09 | 17.15 |
| slow_cold | low | 1 Mbps | 2.82 | 2.95 | -3.31 | 4.23 | 6.68 |
| slow_cold | high | 2 Mbps | -10.25 | 3.37 | -19.42 | -9.82 | 17.34 |
| slow_cold | low | 2 Mbps | 1.87 | 2.81 | -10.25 | 3.63 | 6.90 |
| slow_hot | high | 1 Mbps | -7.34 | 3.36 | -11.24 | -4.34 | 16.87 |
| slow_hot | low | 1 Mbps | 6.26 | 2.89 | -1.11 | 9.86 | 6.30 |
| slow_hot | high | 2 Mbps | -5.31 | 3.78 | -15.67 | -6.42 | 17.45 |
| slow_hot | low | 2 Mbps | not run | not run | not run | not run | not run |
| fast_hot | high | 1 Mbps | -4.39 | 3.02 | -13.84 | -6.26 | 19.00 |
| fast_hot | low | 1 Mbps | 7.93 | 2.94 | -1.91 | 5.60 | 6.86 |
| fast_hot | high | 2 Mbps | -5.84 | 2.95 | -19.32 | -8.85 | 19.19 |
| fast_hot | low | 2 Mbps | 6.12 | 2.93 | -7.46 | 2.98 | 7.14 |

One transistor point per figure was run at typ in the high range at 1 Mbps, on the schematic
core, against the model's cards as they were before the last fit (model gain at the wanted tone
17.45 dB, now 18.40 dB): a 3 MHz blocker at -12.95 dBm takes 1.43 dB off the transistors' gain
against 0.51 dB off the model's, so the transistors' 3 MHz blocking level is about 1 dB below the
model's; the transistors' IIP3 from one level, -0.31 dBm, is 5.3 dB above the model's, whose tanh
makes more third-order product below compression than the TIA does. The 10 MHz point, the low
range and the 2 Mbps mode have no transistor point yet (design notes, "Linearity").

## Compression, low range, typ

`make compression` drives the receiver on transistors (extracted core) in the low range at typ
with a tone 250 kHz or 1 MHz above the LO, 5 us long, and the model at the same levels (run of
commit 245eb18, `POINTS=... WORKERS=8 make compression`, eight points at once in 46 minutes).
That run predates the input shunt and was not repeated on the present circuit.

| Tone | Input (dBm) | Transistors, gain (dB) | Model, gain (dB) | Transistors, compression (dB) | Model, compression (dB) |
|---|---|---|---|---|---|
| 250 kHz | -30 | 9.36 | 8.48 | 0 | 0 |
| 250 kHz | -10 | 9.35 | 8.26 | -0.01 | -0.22 |
| 250 kHz | -4.60 | 8.55 | 7.77 | -0.82 | -0.71 |
| 250 kHz | -3.08 | 7.59 | 7.50 | -1.77 | -0.98 |
| 1 MHz | -30 | 4.57 | 3.60 | 0 | 0 |
| 1 MHz | -10 | 4.56 | 3.49 | -0.01 | -0.12 |
| 1 MHz | -2.50 | 3.63 | 2.98 | -0.94 | -0.62 |
| 1 MHz | -0.34 | 2.28 | 2.61 | -2.29 | -0.99 |

The transistors compress by 0.01 dB at the specification's -10 dBm at both tones. Their P1dB,
interpolated, is -4.3 dBm at 250 kHz and -2.4 dBm at 1 MHz, 5.7 dB and more inside the
specification. The model reads 0.9 to 1.0 dB below the transistors at small signal and within
0.8 dB of them at the transistors' P1dB, but it compresses later: its P1dB, -3.08 and -0.34 dBm,
is optimistic by 1.2 dB at 250 kHz and 2.1 dB at 1 MHz.

![Compression](compression.png)

## Curves

![Baseband response in both ranges over the corners](baseband_response.png)

![Output noise density](noise_density.png)

![Layout of kinrx_core](kinrx_core.png)

![Layout of the bias generator](bias.png)

The plots are drawn by `scripts/datasheet_plots.py` (`make datasheet`) from the run folders of the
CI run of commit acc5861 and of `make compression` at 245eb18 (before the input shunt).

## Not covered

- The noise figure is an estimate from .noise with the I switches held on, because ngspice has no
  periodic noise analysis.
- The core (with the attenuator) and the bias generator are drawn. The control decode is the
  flow's routed netlist repeated as kit cells, and the transformer is a lumped model.
- Antenna and density rules of the core are not run by sign-off.
