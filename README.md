# kinrx

kinrx is the receive front end of a 2.4 GHz Bluetooth Low Energy transceiver on IHP SG13G2. It is
a mixer-first receiver. A step-up transformer is resonated by a small MIM tank, two rppd series
resistors turn the tank voltage into current, and a zero-bias NMOS quadrature switch quad
commutates that current straight into the virtual grounds of two low-impedance baseband TIAs. The
gain is set by the ratio of the TIA feedback resistor to the series resistors, so it holds over the
resistor corners. A low range shunts the tank with a switched rppd and leaves the TIAs untouched.

```
                    xfmr (model)            kinrx_core
 ANT_P ──┐  1.56 nH : 11.6 nH  ┌── RF_P ─┬──[Rs 1.3k]── legp ─┐  8 NMOS     ┌─ IFI ─ TIA I ─┬─ BBI_P/N
 ANT_N ──┘      k = 0.85       └── RF_N ─┤  tank MIM          ├─ switches ──┤        CMFB I ┘
                                          ├──[Rs 1.3k]── legn ─┘  LO_0..270  └─ IFQ ─ TIA Q ─┬─ BBQ_P/N
                                          └── atten (rppd + NMOS, on in the low range)  CMFB Q ┘
   EN, RANGE ── ctrl (kit cells) ── bias (constant-gm, start-up, VCMREF) ── currents to TIAs and CMFBs
```

## Results

All figures are from the schematic (transistors, with estimated wire loads), made by the run
`signoff run signoff/kinrx.toml` of the first cut at commit 565e1ac, and by the conversion
rerun named below. The core is not drawn yet, so nothing here is extracted.

| Figure | Specification | typ | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Conversion gain, high range (dB) | 12 to 22 | 16.03 | 14.91 | 16.75 | met |
| Range step, low below high (dB) | 9 to 15 | 12.23 | 11.22 | 12.90 | met |
| I/Q phase, -50 dBm tone (deg) | 85 to 95 | 90.00 | 90.00 | 90.00 | met |
| I/Q phase, 6 mismatch samples at typ (deg) | 85 to 95 | 89.55 to 90.84 | | | met |
| I/Q gain difference (dB) | at most 1.0 | 0.0004 | 0.0005 | 0.0004 | met |
| I/Q gain difference, 6 mismatch samples (dB) | at most 1.0 | at most 0.040 | | | met |
| DC current in a mixer switch (uA) | at most 1.0 | 0.053 | 0.038 | 0.072 | met |
| DC current in a mixer switch, 6 mismatch samples (uA) | at most 1.0 (project row) | at most 0.36 | | | met |
| Channel-filter corner, both ranges (kHz) | 480 to 900 | 668 to 686 | 561 to 575 | 820 to 842 | met |
| TIA loop phase margin, worst state (deg) | at least 55 | 76.4 | 79.4 | 71.1 | met |
| Common-mode loop phase margin (deg) | at least 55 | 79.7 | 82.3 | 77.5 | met |
| Noise figure 10 to 500 kHz, estimate (dB) | at most 20 | 24.2 | 24.4 | 23.9 | missed, pending |
| Supply current of the receiver (mA) | at most 1.0 at typ | 0.529 | 0.341 | 0.797 | met |
| Bias reference current after start-up (uA) | at least 2 | 10.04 | 6.82 | 14.64 | met |
| Differential S11, 2.40 / 2.44 / 2.48 GHz (dB, stretch) | at most -10 | -13.2 / -16.4 / -20.2 | | | met |
| Input P1dB, low range (dBm, model) | at least -10 | | | | model not built |
| Model against transistors, gain (dB) | at most 1.0 | | | | model not built |

Other figures of the same runs: TIA transimpedance at 100 kHz 19.0 kohm (baseband bench, typ),
R_term 680.5 ohm, total resistance seen by each switch 3.28 kohm at typ, output common mode
0.51 V at typ (supply bench), and an RF-removal share of 11% of the injected current at 10 MHz
(conversion bench, typ, `signoff sim signoff/kinrx.toml conversion --corner typ --samples 0`).
The MIM area is 73,735 um2, all of it in the drawn core (`make mim`), and the largest single
MIM device is 3,422 um2. The conversion transient (300 ns, 20 ps LO edges) takes about 3.4
CPU-minutes at each corner. The whole `signoff run` took 13 minutes on 8 cores and 81
CPU-minutes in all; it has not been timed on 2 cores.

The open items are listed in `signoff/pending`: the noise figure, the Verilog-A model, the control
logic with its flow, the drawn core, the planted faults, the datasheet and the crossings run.

## Use

Two commands do all the set-up on a fresh machine and need only the tools listed below.

| Command | What it does |
|---|---|
| `make demo` | runs the whole receiver at the typical corner (conversion bench) and prints gain and I/Q balance |
| `make check` | runs the Python tests and `signoff run signoff/kinrx.toml`, then prints the open items |

`.ci/run` installs the Python packages and calls `make check`. `make mim` prints the MIM area from
the netlists.

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`),
ngspice 45 with the IHP SG13G2 0.3.0 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3 with NumPy, and
pytest. Only a run whose last line is `SIGNOFF PASS` is signed off. While rows stand in
`signoff/pending` the verdict is `SIGNOFF OPEN`.

## Layout of the repository

| Path | Contents |
|---|---|
| `circuit/` | one block a file: `xfmr.sp`, `atten.sp`, `mixer.sp`, `tia.sp`, `cmfb.sp`, `bias.sp`, `ctrl.sp`, `core.sp` (kinrx_core), `kinrx.sp` |
| `bench/` | plain ngspice decks, one for each bench of the sign-off, and shared stimulus and fixture |
| `kinrx/` | Python measurements run after the benches (tone fit, switch DC, Tian's loop gain, filter corner, R_term, noise figure, start-up gate) |
| `tests/` | tests of those measurements, with inputs in `tests/cases/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review table and design notes |

## Blocks

| Block | Ports | Contents |
|---|---|---|
| kinrx | ANT_P ANT_N LO_0 LO_90 LO_180 LO_270 RANGE EN BBI_P BBI_N BBQ_P BBQ_N VDD VSS | top level, joins the loop port pairs |
| xfmr | ANT_P ANT_N RF_P RF_N | lumped transformer, outside the drawn core |
| atten | RF_P RF_N ATT_ON VSS | 2 x 73 ohm rppd with a 320 um NMOS switch, across the tank |
| kinrx_core | RF_P RF_N LO_0 LO_90 LO_180 LO_270 BBI_P BBI_N BBQ_P BBQ_N AI_P AI_N AQ_P AQ_N CMI_O CMI_I CMQ_O CMQ_I IB_I IB_Q IB_CMI IB_CMQ VCMREF VDD VSS | mixer, two TIAs, two CMFB amplifiers, estimated wire loads |
| mixer | RF_P RF_N LO_0 LO_90 LO_180 LO_270 IFI_P IFI_N IFQ_P IFQ_N VSS | tank MIM, 1.3 kohm rppd per leg, eight 48 um NMOS switches, 3 pF on each IF node |
| tia | INP INN AOP AON OUTP OUTN CMC IBIAS VDD VSS | PMOS pair, NMOS second stage, Miller compensation, Rf 10 kohm, Cf 20.6 pF, 20 uA input sinks |
| cmfb | OUTP OUTN VCMREF CMC IBIAS VDD VSS | resistive sense with a replica sink, so the outputs sit at VCMREF plus the input-sink lift |
| bias | BIAS_EN BIAS_ENB IB_I IB_Q IB_CMI IB_CMQ VCMREF VDD VSS | constant-gm beta multiplier with start-up, four 10 uA outputs, VCMREF |
| ctrl | EN RANGE BIAS_EN BIAS_ENB ATT_ON VDD VSS | kit standard cells: BIAS_EN = EN, BIAS_ENB = not EN, ATT_ON = EN and not RANGE |
