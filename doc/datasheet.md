# kinrx receive front end

kinrx is the receive front end of a 2.4 GHz Bluetooth Low Energy transceiver on IHP SG13G2. A
step-up transformer, resonated at 2.44 GHz by a small MIM tank, drives two rppd series resistors,
whose current a zero-bias NMOS quadrature switch quad commutates into the virtual grounds of two
low-impedance baseband TIAs. The gain is set by the ratio of the TIA feedback resistor to the
series resistors. A shunt across each TIA's inputs (an rppd into a floating MIM and NMOS
capacitors to VSS) is low at blocker offsets and high inside the channel, so it takes the mixer
current where the amplifier's loop has run out of gain. A low range shunts the tank with a
switched rppd and leaves the TIAs untouched.
The receiver draws 0.73 mA from 1.2 V at the typical corner.

```
                    xfmr (model)            kinrx_core (drawn)
 ANT_P ──┐  1.56 nH : 11.6 nH  ┌── RF_P ─┬──[Rs 655]── legp ─┐  8 NMOS     ┌─ IFI ─ TIA I ─┬─ BBI_P/N
 ANT_N ──┘      k = 0.85       └── RF_N ─┤  tank MIM         ├─ switches ──┤        CMFB I ┘
                                          ├──[Rs 655]── legn ─┘  LO_0..270  └─ IFQ ─ TIA Q ─┬─ BBQ_P/N
                                          └── atten (rppd + NMOS, on in the low range)  CMFB Q ┘
   EN, RANGE ── ctrl (kit cells) ── bias (drawn: constant-gm, start-up, VCMREF) ── IB_TIA (both tails), CMFB currents
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| ANT_P, ANT_N | input | antenna, 100 ohm differential, through the transformer's 2-turn winding |
| LO_0, LO_90, LO_180, LO_270 | input | four 25% LO phases, rail to rail, 50% points a quarter period apart |
| RANGE | input | high selects the high gain range, low the low range (attenuator on) |
| EN | input | high enables the receiver; low turns every current source off and opens the attenuator |
| BBI_P, BBI_N | output | I baseband, differential, common mode about 0.46 V |
| BBQ_P, BBQ_N | output | Q baseband, differential |
| VDD, VSS | supply | 1.2 V nominal |

EN and RANGE come from SoC control registers, and EN must reset low.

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
comes from `bash .ci/run` in a fresh clone of commit 3d382f4, unless another run is named.

## Electrical characteristics

Conversion gain is the baseband differential amplitude over the amplitude at the matched antenna
port (half the source EMF), for a -50 dBm tone 10 MHz above the LO. Following the specification,
the baseband current at 10 MHz is referred through the TIA transimpedance at 100 kHz.

| Parameter | Conditions | typ | slow_cold | slow_hot | fast_hot | Unit | Specification | Source |
|---|---|---|---|---|---|---|---|---|
| Conversion gain, high range | -50 dBm, 10 MHz above the LO | 17.64 to 17.65 | 17.40 to 17.41 | 17.27 to 17.29 | 17.65 to 17.66 | dB | 12 to 22 | extracted core |
| Range step, low below high | same tone | 11.27 | 10.43 | 10.33 to 10.36 | 11.87 to 11.88 | dB | 9 to 15 | extracted core |
| I/Q phase | same tone | 90.00 | 90.03 | 90.03 | 89.98 | deg | 85 to 95 | extracted core |
| I/Q gain difference | same tone | 0.008 | 0.008 | 0.018 | 0.004 | dB | at most 1 | extracted core |
| I/Q phase, 6 mismatch samples | typ | 88.96 to 91.61 |  |  |  | deg | 85 to 95 | extracted core |
| I minus Q transimpedance phase at 10 MHz, mean +/- 3 sigma of 100 samples |  | -2.07 to 1.95 | -2.47 to 2.34 | -1.56 to 1.45 | -1.78 to 1.68 | deg | within +/-3 (project row) | extracted core |
| DC current in a mixer switch | LO running | 0.094 | 0.069 | 0.040 | 0.124 | uA | at most 1 | extracted core |
| DC current in a mixer switch, 6 mismatch samples | typ | 0.135 to 0.274 |  |  |  | uA | at most 1 (project row) | extracted core |
| Channel-filter corner, both ranges | baseband fixture | 643 to 683 | 540 to 570 | 532 to 561 | 792 to 842 | kHz | 480 to 900 | extracted core |
| TIA loop phase margin, every state |  | 64.5 to 92.4 | 65.7 to 93.9 | 62.5 to 93.3 | 62.7 to 89.3 | deg | at least 55 | extracted core |
| Common-mode loop phase margin |  | 80.7 to 81.0 | 83.0 to 83.3 | 80.4 to 80.6 | 75.7 to 75.9 | deg | at least 55 | extracted core |
| Noise figure, 10 to 500 kHz, estimate | high range | 18.06 | 17.48 | 19.45 | 18.35 | dB | at most 20 (16 stretch) | extracted core |
| Differential S11, 2.40 / 2.44 / 2.48 GHz | high range, typ | -13.8 to -11.4 |  |  |  | dB | at most -10 (stretch) | extracted core |
| Supply current, EN high | LO running | 0.730 | 0.481 | 0.728 | 1.089 | mA | at most 1.0 at typ | extracted core |
| Supply current, EN low | LO stopped | 0.2086 | 0.0015 | 0.6786 | 4.8105 | uA | at most 10 (project row) | extracted core |
| Bias reference current after start-up | VDD ramps of 10 ns and 10 us | 10.04 | 6.83 | 10.28 | 14.64 | uA | at least 2 | extracted core |
| Start-up time, EN high until the reference is within 5% and every output within 10 mV | outputs held at VDD until EN | 1.80 | 2.24 | 2.05 | 1.52 | us | none (datasheet figure) | extracted core |
| Model against transistors, conversion gain |  | 0.684 | 0.731 | 0.837 | 0.573 | dB | at most 1 | model |
| Input P1dB, low range | lower of tones 250 kHz and 1 MHz above the LO, typ | -3.08 |  |  |  | dBm | at least -10 | model |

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

## Gain in the channel

The specification reads conversion gain at a 10 MHz offset, where the TIA inputs present several
hundred ohm, and its channel corner in a fixture with the I switches held on. `make inchannel`
runs the receiver itself with two -50 dBm tones 300 kHz and 1 MHz above the LO, 4 us in each
range, and fits a first-order response through the two tones (run on the finished layout from
commit 6ff2397 with the in-channel bench of 74551d3, extracted core; the model with each corner's
committed card at commit 245eb18).

| Parameter | Method | typ | slow_cold | slow_hot | fast_hot | Unit | Specification's range | Source |
|---|---|---|---|---|---|---|---|---|
| Conversion gain, high range | 10 MHz offset, the specification's | 17.64 to 17.65 | 17.40 to 17.41 | 17.27 to 17.29 | 17.65 to 17.66 | dB | 12 to 22 | extracted core |
| Conversion gain, high range | in the channel, 300 kHz | 20.41 | 19.94 to 19.95 | 19.54 to 19.55 | 20.41 | dB | | extracted core |
| Conversion gain, high range | in the channel, passband | 21.26 to 21.27 | 21.22 to 21.23 | 20.83 to 20.84 | 20.94 | dB | 12 to 22 | extracted core |
| Conversion gain, low range | in the channel, passband | 10.05 | 10.75 | 10.38 | 9.24 | dB | | extracted core |
| Range step | 10 MHz offset, the specification's | 11.27 | 10.43 | 10.33 to 10.36 | 11.87 to 11.88 | dB | 9 to 15 | extracted core |
| Range step | in the channel, passband | 11.21 to 11.22 | 10.47 to 10.49 | 10.45 to 10.46 | 11.70 | dB | 9 to 15 | extracted core |
| Channel corner, both ranges | fixture, I switches held on | 643 to 683 | 540 to 570 | 532 to 561 | 792 to 842 | kHz | 480 to 900 | extracted core |
| Channel corner, high / low range | in the channel, first order | 642 to 643 / 629 to 630 | 512 to 514 / 507 | 510 to 512 / 506 | 826 / 806 to 807 | kHz | 480 to 900 | extracted core |
| I/Q phase | in the channel, both tones and ranges | 89.99 to 90.01 | 89.99 to 90.11 | 89.98 to 90.05 | 89.99 to 90.00 | deg | 85 to 95 | extracted core |
| Conversion gain, high range | in the channel, passband | 20.60 | 20.39 | 20.00 | 20.44 | dB | | model |
| Range step | in the channel, passband | 11.45 | 10.62 | 10.56 | 11.96 | dB | | model |
| Channel corner, high / low range | in the channel, first order | 627 / 622 | 507 / 505 | 499 / 496 | 796 / 788 | kHz | | model |

The two tones' phases differ by up to 12 deg more than a single pole gives, so the first-order
corner depends a little on the tones chosen.

## Other characteristics

| Parameter | Conditions | Value | Source |
|---|---|---|---|
| Load on each LO pin | typ | 78 to 121 fF | extracted core, review run at typ for design review MC-10, before the axis pins; its commit is not recorded |
| Baseband output impedance, differential | typ, EN high | 620 ohm at 100 kHz, 1.42 kohm at 10 MHz | extracted core, same review run (design review MC-4) |
| Baseband outputs with EN low | typ | float at about 0.17 V through about 60 kohm | extracted core, same review run (design review MC-3) |
| Start-up time | EN high until the reference is within 5% and every output within 10 mV, outputs held at VDD until EN | 1.52 to 2.24 us over the corners (table above) | extracted core, start-up bench, CI run of 3d382f4 |
| Antenna DC path | | 3.2 ohm between ANT_P and ANT_N (the primary), none to ground | transformer model |

## Control logic

The decode (BIAS_EN = EN, BIAS_ENB = not EN, ATT_ON = EN and not RANGE) is `rtl/kinrx_ctrl.sv`,
synthesised, placed and routed by the stock OpenROAD flow with the kit's slow (1.08 V, 125 C) and
fast (1.32 V, -40 C) libraries and a 5% derate. It is timed against a 50 MHz virtual clock, the SoC
control clock that drives EN and RANGE, with 0.25 ns of uncertainty, input delays of 6.0 ns
(max) and 0.5 ns (min) from a `buf_1`, and output delays of 4.0 ns (max) and 0 ns (min). Nothing
samples the outputs, but they must settle within the cycle. The outputs carry the loads of the
attenuator switch and the bias block, up to 0.55 pF on ATT_ON. The routed block holds seven cells
(56.2 um2), which `circuit/ctrl.sp` repeats for the transistor benches.

| Figure | Value | Source |
|---|---|---|
| Testbench on the RTL and the synthesised gates, failed checks | 0 (86 checks each) | RTL, gates (Icarus) |
| Reset test, unknown outputs | 0 | RTL, gates (Icarus) |
| Worst setup slack, slow / fast | 8.03 / 9.04 ns | routed layout with its parasitics, flow bench run of commit ba08998 |
| Worst slack, hold included, slow / fast | 0.57 / 0.38 ns | routed layout with its parasitics |
| Routing, DRC, antenna and electrical violations | 0 | routed layout |

LVS of the routed decode was not run (the flow's `make lvs` fails as installed), and the density
rules are left to the chip's fill.

## Behavioural model

`model/kinrx.va` (OpenVAF) follows the signal path: a Norton IF current per range with the running
mixer's output resistance and capacitance, a network for the TIA's input impedance that divides
that current towards the 10 MHz offset, the transimpedance with one pole, an output stage that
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
| zt | 1.497e+04 | 1.631e+04 | 1.661e+04 | 1.363e+04 |
| pole | 8.131e+05 | 6.789e+05 | 6.733e+05 | 9.923e+05 |
| zin_r1 | 547.1 | 608.1 | 692.9 | 469.1 |
| zin_l1 | 9.539e-06 | 1.321e-05 | 2.074e-05 | 6.738e-06 |
| zin_r2 | 295.6 | 317.8 | 480.1 | 275.1 |
| zin_c1 | 1.613e-11 | 1.662e-11 | 1.89e-11 | 1.567e-11 |
| zin_r3 | 72.4 | 72.16 | 101.3 | 70.06 |
| zin_l3 | 0.000117 | 0.0001537 | 0.0001795 | 8.342e-05 |
| zin_r4 | 139.7 | 188.3 | 204.7 | 93.28 |
| gm_high | 0.0007502 | 0.0006711 | 0.0006367 | 0.0008089 |
| r_mix_high | 1408 | 1429 | 1520 | 1400 |
| c_mix_high | 8.769e-12 | 8.712e-12 | 8.121e-12 | 8.461e-12 |
| gm_low | 0.0002009 | 0.0001979 | 0.0001891 | 0.0002046 |
| r_mix_low | 1390 | 1414 | 1493 | 1339 |
| c_mix_low | 7.729e-12 | 7.756e-12 | 7.173e-12 | 7.756e-12 |
| swing | 1.178 | 0.9049 | 1.232 | 1.445 |
| load_tau | 1.199e-07 | 1.34e-07 | 1.823e-07 | 1.168e-07 |
| vcm | 0.4646 | 0.3436 | 0.5268 | 0.6123 |
| idd | 0.0007296 | 0.0004804 | 0.0007272 | 0.001089 |
| noise_white | 2.703e-17 | 2.455e-17 | 4.195e-17 | 2.89e-17 |
| noise_corner | 5995 | 5954 | 6020 | 6171 |
| noise_white_low | 5.492e-16 | 3.987e-16 | 6.511e-16 | 6.788e-16 |
| noise_corner_low | 6965 | 6891 | 6978 | 7194 |
| gain_error_db | 0.6836 | 0.7309 | 0.837 | 0.5735 |
| p1db_low_dbm | -3.085 | -5.712 | -2.909 | -1.129 |

gm is the IF current per volt at the port, r_mix and c_mix the running mixer's differential output
resistance and capacitance at baseband, zin_* the TIA input network, zt and pole the
transimpedance at DC and its pole, swing and load_tau the output stage's limit and time constant,
vcm the output common mode, idd the supply current with EN high, and noise_white (V^2/Hz at the
port) and noise_corner (Hz) the added noise, each for both ranges where named. gain_error_db and
p1db_low_dbm are the model bench's figures at each corner; the specification judges P1dB at typ
alone.

The model's gain is a prediction from the block benches. It reads 0.57 to 0.84 dB below the
transistors by the specification's method, because the mixer bench does (its schematic switches
and a passive stand-in for the TIA above about 20 MHz), and 0.5 to 0.8 dB below them in the
channel. The model presents 100 ohm at the antenna at the LO in every state (the transistors give
S11 of -12.7 dB in the high range and -2.8 dB in the low range at typ) and passes baseband signals
from the antenna when an LO phase is held high.

## Compression, low range, typ

`make compression` drives the receiver on transistors (extracted core) in the low range at typ
with a tone 250 kHz or 1 MHz above the LO, 5 us long, and the model at the same levels (run of
commit 245eb18, `POINTS=... WORKERS=8 make compression`, eight points at once in 46 minutes).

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
CI run of commit 3d382f4 and of `make compression` at 245eb18.

## Not covered

- The noise figure is an estimate from .noise with the I switches held on, because ngspice has no
  periodic noise analysis.
- The core (with the attenuator) and the bias generator are drawn. The control decode is the
  flow's routed netlist repeated as kit cells, and the transformer is a lumped model.
- Antenna and density rules of the core are not run by sign-off.
- The supply current with EN low reaches 4.8 uA at fast_hot, from leakage multiplied by the TIA
  mirrors (see the design notes).
