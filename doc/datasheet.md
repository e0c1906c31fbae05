# kinrx receive front end

kinrx is the receive front end of a 2.4 GHz Bluetooth Low Energy transceiver on IHP SG13G2. A
step-up transformer, resonated at 2.44 GHz by a small MIM tank, drives two rppd series resistors,
whose current a zero-bias NMOS quadrature switch quad commutates into the virtual grounds of two
low-impedance baseband TIAs. The gain is set by the ratio of the TIA feedback resistor to the
series resistors. A low range shunts the tank with a switched rppd and leaves the TIAs untouched.
The receiver draws 0.73 mA from 1.2 V at the typical corner.

```
                    xfmr (model)            kinrx_core (drawn)
 ANT_P ──┐  1.56 nH : 11.6 nH  ┌── RF_P ─┬──[Rs 655]── legp ─┐  8 NMOS     ┌─ IFI ─ TIA I ─┬─ BBI_P/N
 ANT_N ──┘      k = 0.85       └── RF_N ─┤  tank MIM         ├─ switches ──┤        CMFB I ┘
                                          ├──[Rs 655]── legn ─┘  LO_0..270  └─ IFQ ─ TIA Q ─┬─ BBQ_P/N
                                          └── atten (rppd + NMOS, on in the low range)  CMFB Q ┘
   EN, RANGE ── ctrl (kit cells) ── bias (constant-gm, start-up, VCMREF) ── IB_TIA (both tails), CMFB currents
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
1.32 V, 85 C, best-case passives), and the tables give each corner in a column. The mixer,
TIAs and CMFBs are simulated from the extracted layout, and the bias generator, attenuator,
control and transformer model as schematics; such figures are marked "extracted". Figures marked
"model" come from the Verilog-A model, which the model bench fits at each corner. Every figure
comes from `bash .ci/run` in a fresh clone of commit 8906e15, unless another run is named; the run of
commit b30d23a gave the same figures.

## Electrical characteristics

Conversion gain is the baseband differential amplitude over the amplitude at the matched antenna
port (half the source EMF), for a -50 dBm tone 10 MHz above the LO. Following the specification,
the baseband current at 10 MHz is referred through the TIA transimpedance at 100 kHz.

| Parameter | Conditions | typ | slow_cold | slow_hot | fast_hot | Unit | Specification | Source |
|---|---|---|---|---|---|---|---|---|
| Conversion gain, high range | -50 dBm, 10 MHz above the LO | 17.66 to 17.67 | 17.43 to 17.44 | 17.30 to 17.31 | 17.66 to 17.67 | dB | 12 to 22 | extracted core |
| Range step, low below high | same tone | 11.29 | 10.45 | 10.36 to 10.38 | 11.88 | dB | 9 to 15 | extracted core |
| I/Q phase | same tone | 90.00 | 90.03 | 90.06 | 89.98 | deg | 85 to 95 | extracted core |
| I/Q gain difference | same tone | 0.008 | 0.008 | 0.008 | 0.004 | dB | at most 1 | extracted core |
| I/Q phase, 6 mismatch samples | typ | 88.97 to 91.62 |  |  |  | deg | 85 to 95 | extracted core |
| I minus Q transimpedance phase at 10 MHz, mean +/- 3 sigma of 100 samples |  | -2.07 to 1.95 | -2.47 to 2.34 | -1.56 to 1.45 | -1.78 to 1.68 | deg | within +/-3 (project row) | extracted core |
| DC current in a mixer switch | LO running | 0.100 | 0.039 | 0.038 | 0.129 | uA | at most 1 | extracted core |
| DC current in a mixer switch, 6 mismatch samples | typ | 0.143 to 0.281 |  |  |  | uA | at most 1 (project row) | extracted core |
| Channel-filter corner, both ranges | baseband fixture | 643 to 683 | 540 to 570 | 532 to 561 | 792 to 842 | kHz | 480 to 900 | extracted core |
| TIA loop phase margin, every state |  | 64.5 to 92.4 | 65.7 to 93.9 | 62.5 to 93.3 | 62.7 to 89.3 | deg | at least 55 | extracted core |
| Common-mode loop phase margin |  | 80.7 to 81.0 | 83.0 to 83.3 | 80.4 to 80.6 | 75.7 to 75.9 | deg | at least 55 | extracted core |
| Noise figure, 10 to 500 kHz, estimate | high range | 18.04 | 17.45 | 19.43 | 18.34 | dB | at most 20 (16 stretch) | extracted core |
| Differential S11, 2.40 / 2.44 / 2.48 GHz | high range, typ | -13.8 to -11.3 |  |  |  | dB | at most -10 (stretch) | extracted core |
| Supply current, EN high | LO running | 0.729 | 0.481 | 0.727 | 1.089 | mA | at most 1.0 at typ | extracted core |
| Supply current, EN low | LO stopped | 0.2086 | 0.0015 | 0.6786 | 4.8105 | uA | at most 10 (project row) | extracted core |
| Bias reference current after start-up | VDD ramps of 10 ns and 10 us | 10.04 | 6.83 | 10.28 | 14.64 | uA | at least 2 | extracted core |
| Model against transistors, conversion gain |  | 0.045 | 0.044 | 0.045 | 0.042 | dB | at most 1 | model |
| Input P1dB, low range | tone 250 kHz above the LO, typ | -0.04 |  |  |  | dBm | at least -10 | model |

The table is printed by `scripts/datasheet_table.py` from that run's folder. Each corner gives
one value, or the spread of several (both channels, both ranges, every loop state, mismatch
samples or sweep points). "Extracted core" means the extracted kinrx_core with the other blocks as
schematics. The supply current with EN high binds only at typ. The TIA margin's lowest state is
the LO stopped, where only the damping network holds it. The noise figure is an estimate from
.noise with the I switches held on, referred through the conversion gain of the same bench.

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

`model/kinrx.va` (OpenVAF) carries each range's gain and channel pole, a tanh limit at the output,
and the added noise referred to the antenna port, white and 1/f. The README shows how to use it in
a deck. The model bench fits it at each corner from the ranges bench, the baseband bench, a TIA
bench with every switch off and the noise fixture.

| Parameter | typ | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| gain_high | 7.725 | 7.566 | 7.454 | 7.698 |
| gain_low | 2.109 | 2.276 | 2.264 | 1.962 |
| pole_high | 6.682e+05 | 5.524e+05 | 5.429e+05 | 8.301e+05 |
| pole_low | 6.276e+05 | 5.207e+05 | 5.126e+05 | 7.792e+05 |
| swing | 1.178 | 0.9049 | 1.232 | 1.445 |
| vcm | 0.4646 | 0.3436 | 0.5268 | 0.6123 |
| idd | 0.0007296 | 0.0004804 | 0.0007272 | 0.001089 |
| noise_white | 5.471e-17 | 4.996e-17 | 7.974e-17 | 5.622e-17 |
| noise_corner | 5392 | 5130 | 5184 | 5757 |
| noise_white_low | 1.067e-15 | 7.813e-16 | 1.194e-15 | 1.29e-15 |
| noise_corner_low | 6161 | 5796 | 5824 | 6658 |
| gain_error_db | 0.04476 | 0.0441 | 0.04463 | 0.04236 |
| p1db_low_dbm | -0.03557 | -2.875 | -0.05907 | 1.796 |

gain_high and gain_low are the gains at DC from half the source EMF to the differential output,
pole_high and pole_low the channel poles in Hz, swing the differential limit of the output tanh,
vcm the output common mode, idd the supply current with EN high, noise_white the added noise
referred to the antenna port in V^2/Hz and noise_corner its 1/f corner, each for both ranges.
gain_error_db and p1db_low_dbm are the model bench's figures at each corner; the specification
judges P1dB at typ alone.

The model's conversion gain agrees with the transistors within 0.045 dB at every corner. Because
the fitted gains come from the ranges bench, which runs the same stimulus, this checks the model's
mixer, filter and fit rather than a gain predicted from smaller blocks.
The in-channel gain of the transistors is higher than the figure that the specification's method
reads at 10 MHz, so the model's P1dB is optimistic by the difference that `make compression`
measures (4.5 dB, below). The model presents 100 ohm at the antenna in every state (the transistors give
S11 of -12.7 dB in the high range and -2.8 dB in the low range at typ) and passes baseband signals
from the antenna when an LO phase is held high.

## Compression, low range, typ

`make compression` drives the receiver on transistors (extracted core) in the low range at typ with
a tone 250 kHz above the LO, 5 us long, and the model at the same levels (run of commit d393ce1,
whose circuit equals that of the CI run in every block this run uses, except the decode, which is
static here).

| Input (dBm) | Transistors, gain (dB) | Model, gain (dB) | Transistors, compression (dB) | Model, compression (dB) |
|---|---|---|---|---|
| -30 | 9.36 | 5.79 | 0 | 0 |
| -10 | 9.35 | 5.67 | -0.01 | -0.12 |
| -6 | 9.10 | 5.51 | -0.26 | -0.28 |
| -3 | 7.54 | 5.24 (interpolated) | -1.83 | -0.54 |
| -0.04 | 5.17 | 4.79 | -4.20 | -1.00 |

The transistors compress by 0.01 dB at the specification's -10 dBm, and their P1dB, interpolated
between -6 and -3 dBm, is -4.6 dBm. Their in-channel gain is 3.6 dB above the model's, so they
clip at a lower input than the model predicts, and the model's P1dB of -0.04 dBm is optimistic by
4.5 dB. The rows at -6 and -3 dBm were run after the others on the same netlist.

![Compression](compression.png)

## Curves

![Baseband response in both ranges over the corners](baseband_response.png)

![Output noise density](noise_density.png)

![Layout of kinrx_core](kinrx_core.png)

The plots are drawn by `scripts/datasheet_plots.py` (`make datasheet`) from the run folders of the
CI run of commit b30d23a and of `make compression`.

## Not covered

- The noise figure is an estimate from .noise with the I switches held on, because ngspice has no
  periodic noise analysis.
- Only the core is drawn. The bias generator, attenuator, control and transformer are schematics.
- Antenna and density rules of the core are not run by sign-off.
- The supply current with EN low reaches 4.8 uA at fast_hot, from leakage multiplied by the TIA
  mirrors (see the design notes).
