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

All figures are from the schematic (transistors, with estimated wire loads), made by
`bash .ci/run` (which calls `signoff run signoff/kinrx.toml`) in a fresh clone of commit 481ca2d,
unless another run is named. The core is not drawn yet, so nothing here is extracted.

| Figure | Specification | typ | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Conversion gain, high range (dB) | 12 to 22 | 16.38 | 15.50 | 16.89 | met |
| Range step, low below high (dB) | 9 to 15 | 12.19 | 11.18 | 12.86 | met |
| I/Q phase, -50 dBm tone (deg) | 85 to 95 | 90.00 | 90.00 | 90.00 | met |
| I/Q phase, 6 mismatch samples at typ (deg) | 85 to 95 | 88.50 to 92.58 | | | met |
| I/Q gain difference (dB) | at most 1.0 | 0.0003 | 0.0003 | 0.0002 | met |
| I/Q gain difference, 6 mismatch samples (dB) | at most 1.0 | at most 0.029 | | | met |
| DC current in a mixer switch (uA) | at most 1.0 | 0.051 | 0.038 | 0.065 | met |
| DC current in a mixer switch, 6 mismatch samples (uA) | at most 1.0 (project row) | at most 0.29 | | | met |
| Channel-filter corner, both ranges (kHz) | 480 to 900 | 677 to 695 | 567 to 581 | 832 to 855 | met |
| TIA loop phase margin, worst state (deg) | at least 55 | 64.6 | 65.6 | 63.4 | met |
| Common-mode loop phase margin (deg) | at least 55 | 86.3 | 87.9 | 82.2 | met |
| Noise figure 10 to 500 kHz, estimate (dB) | at most 20 | 19.4 | 19.4 | 19.3 | met |
| Noise figure, stretch (dB) | at most 16 | 19.4 | 19.4 | 19.3 | missed (stretch) |
| Supply current of the receiver (mA) | at most 1.0 at typ | 0.739 | 0.484 | 1.106 | met at typ |
| Bias reference current after start-up (uA) | at least 2 | 10.04 | 6.82 | 14.64 | met |
| Differential S11, 2.40 / 2.44 / 2.48 GHz (dB, stretch) | at most -10 | -13.2 / -16.3 / -19.8 | | | met |
| Input P1dB, low range (dBm, model) | at least -10 | | | | model not built |
| Model against transistors, gain (dB) | at most 1.0 | | | | model not built |

The noise figure is an estimate from .noise with the I switches held on, as the specification
asks. The supply current binds only at typ; at fast_hot the constant-gm bias runs 46% higher.
Other figures of the same run at typ: TIA transimpedance at 100 kHz 19.4 kohm (baseband bench),
R_term 680.5 ohm, total resistance seen by each switch 3.28 kohm, output common mode 0.51 V
(supply bench), and an RF-removal share of 7.6% of the injected current at 10 MHz (conversion
bench). The MIM area is 90,771 um2, all of it in the drawn core (`make mim`), and the largest
single MIM device is 3,481 um2. The conversion transient (300 ns, 20 ps LO edges) takes about
3.4 CPU-minutes at each corner. The whole of `.ci/run` took 13.4 minutes on 8 cores and 82
CPU-minutes in all; it has not been timed on 2 cores.

The open items are listed in `signoff/pending`: the Verilog-A model, the control logic with its
flow, the drawn core, the planted faults, the datasheet and the crossings run.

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
| kinrx_core | RF_P RF_N LO_0 LO_90 LO_180 LO_270 BBI_P BBI_N BBQ_P BBQ_N AI_P AI_N AQ_P AQ_N CMI_O CMI_I CMQ_O CMQ_I IB_TIA IB_CMI IB_CMQ VCMREF VDD VSS | mixer, two TIAs sharing one tail reference (IB_TIA, 20 uA), two CMFB amplifiers, estimated wire loads |
| mixer | RF_P RF_N LO_0 LO_90 LO_180 LO_270 IFI_P IFI_N IFQ_P IFQ_N VSS | tank MIM, 1.3 kohm rppd per leg, eight 48 um NMOS switches, 3 pF on each IF node |
| tia | INP INN AOP AON OUTP OUTN CMC IBIAS VDD VSS | PMOS pair at 180 uA with degenerated NMOS loads, NMOS second stage, Miller compensation, Rf 10 kohm, Cf 21 pF, degenerated 20 uA input sinks |
| cmfb | OUTP OUTN VCMREF CMC IBIAS VDD VSS | resistive sense with a replica sink, so the outputs sit at VCMREF plus the input-sink lift |
| bias | BIAS_EN BIAS_ENB IB_I IB_Q IB_CMI IB_CMQ VCMREF VDD VSS | constant-gm beta multiplier with start-up, four 10 uA outputs (IB_I and IB_Q are joined to feed IB_TIA), VCMREF |
| ctrl | EN RANGE BIAS_EN BIAS_ENB ATT_ON VDD VSS | kit standard cells: BIAS_EN = EN, BIAS_ENB = not EN, ATT_ON = EN and not RANGE |
