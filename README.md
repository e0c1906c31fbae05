# kinrx

kinrx is the receive front end of a 2.4 GHz Bluetooth Low Energy transceiver on IHP SG13G2. It is
a mixer-first receiver. A step-up transformer is resonated by a small MIM tank, two rppd series
resistors turn the tank voltage into current, and a zero-bias NMOS quadrature switch quad
commutates that current straight into the virtual grounds of two low-impedance baseband TIAs. The
gain is set by the ratio of the TIA feedback resistor to the series resistors, so it holds over the
resistor corners. A shunt across each TIA's inputs, low at blocker offsets and high inside the
channel, takes the mixer current where the amplifier's loop has run out of gain. A low range
shunts the tank with a switched rppd and leaves the TIAs untouched. A rate pin selects the 1 Mbps
channel or the twice as wide 2 Mbps channel of the 2M PHY by switching 56% of each feedback
capacitor out, and with EN low pull-ups hold every PMOS mirror off, so the receiver draws under
1 uA.

```
                    xfmr (model)            kinrx_core (drawn)
 ANT_P ──┐  1.56 nH : 11.6 nH  ┌── RF_P ─┬──[Rs 655]── legp ─┐  8 NMOS     ┌─ IFI ─ TIA I ─┬─ BBI_P/N
 ANT_N ──┘      k = 0.85       └── RF_N ─┤  tank MIM         ├─ switches ──┤        CMFB I ┘
                                          ├──[Rs 655]── legn ─┘  LO_0..270  └─ IFQ ─ TIA Q ─┬─ BBQ_P/N
                                          └── atten (rppd + NMOS, on in the low range)  CMFB Q ┘
   EN, RANGE, RATE ── ctrl (kit cells) ── bias (drawn: constant-gm, start-up, VCMREF) ── IB_TIA (both tails), CMFB currents
                      └── ATT_ON, CF_ON (56% of each Cf in 1 Mbps), BIAS_EN (standby pull-ups) to the core
```

![kinrx_core layout](doc/kinrx_core.png)

![bias layout](doc/bias.png)

## Results

The core (mixer, attenuator, both TIAs and both CMFBs) and the bias generator are drawn and
extracted. Every receiver figure below comes from those extracted layouts (wiring capacitance,
parasitics "c") with the control decode (the flow's cells) and the transformer model as
schematics, which is why sign-off labels the rows "met on the schematic". All figures come from
`bash .ci/run` in a fresh clone of commit 16fe6f7 with an empty HOME on this project's 8-core
machine, unless another run is named. The datasheet, [doc/datasheet.md](doc/datasheet.md), gives
them with their conditions.

| Figure | Specification | typ | slow_cold | slow_hot | fast_hot | Status |
|---|---|---|---|---|---|---|
| Conversion gain, high range, 10 MHz offset method (dB) | 12 to 22 | 19.53 to 19.61 | 18.57 to 18.58 | 19.04 to 19.21 | 19.58 to 19.60 | met |
| Range step, low below high (dB) | 9 to 15 | 11.18 to 11.22 | 10.38 to 10.41 | 10.32 to 10.37 | 11.77 to 11.79 | met |
| I/Q phase, -50 dBm tone (deg) | 85 to 95 | 90.37 | 89.99 | 88.88 | 90.35 | met |
| I/Q phase, 6 mismatch samples (deg) | 85 to 95 | 89.45 to 91.09 | | | | met |
| I/Q gain difference (dB) | at most 1.0 | 0.075 | 0.017 | 0.166 | 0.025 | met |
| I/Q gain difference, 6 mismatch samples (dB) | at most 1.0 | at most 0.140 | | | | met |
| I minus Q transimpedance phase at 10 MHz, 100 samples, mean +/- 3 sigma (deg) | within +/-3 (project row) | -1.08 to 1.19 | -1.59 to 1.80 | -0.86 to 0.95 | -0.91 to 0.98 | met |
| DC current in a mixer switch (uA) | at most 1.0 | 0.094 | 0.073 | 0.044 | 0.126 | met |
| DC current in a mixer switch, 6 mismatch samples (uA) | at most 1.0 (project row) | at most 0.508 | | | | met |
| Channel-filter corner, both ranges, fixture (kHz) | 480 to 900 | 641 to 684 | 521 to 550 | 530 to 562 | 797 to 853 | met |
| Channel-filter corner, 2 Mbps, both ranges, fixture (kHz) | 960 to 1,800 (project row) | 1,242 to 1,409 | 977 to 1,108 | 1,006 to 1,133 | 1,562 to 1,761 | met |
| TIA loop phase margin, worst state (deg) | at least 55 | 65.3 | 62.0 | 61.1 | 66.3 | met |
| TIA loop phase margin, 2 Mbps, worst state (deg) | at least 55 (project row) | 64.8 | 69.2 | 60.8 | 63.9 | met |
| Common-mode loop phase margin (deg) | at least 55 | 77.1 | 76.7 | 79.4 | 76.7 | met |
| Common-mode loop phase margin, 2 Mbps (deg) | at least 55 (project row) | 85.1 | 83.9 | 87.5 | 84.1 | met |
| Noise figure 10 to 500 kHz, estimate (dB) | at most 20 | 16.20 | 16.27 | 17.66 | 16.53 | met |
| Noise figure, held 2 dB inside the row (dB) | at most 18.0 (project row) | 16.20 | 16.27 | 17.66 | 16.53 | met |
| Noise figure, stretch (dB) | at most 16 | 16.20 | 16.27 | 17.66 | 16.53 | missed (stretch) |
| Supply current of the receiver (mA) | at most 1.0 at typ | 0.730 | | | | met |
| Bias reference current after start-up, receiver (uA) | at least 2 | 10.04 | 6.83 | 10.28 | 14.64 | met |
| Bias reference current after start-up, bias block alone (uA) | at least 2 | 10.04 | 6.82 | 10.28 | 14.64 | met (signoff/bias.toml) |
| Differential S11, 2.40 to 2.48 GHz (dB, stretch) | at most -10 | -13.5 to -11.4 | | | | met |
| Channel-filter corner of the core alone, bias from the bench (kHz) | 480 to 900 | 688 | 567 | 562 | 886 | met (signoff/core.toml) |
| Input P1dB, low range, lower of tones 250 kHz and 1 MHz above the LO (dBm, model) | at least -10 at typ | -3.80 | | | | met |
| Model against transistors, conversion gain, predicted from block benches (dB) | at most 1.0 | 0.55 | 0.64 | 0.62 | 0.49 | met |
| Supply current with EN low (uA) | at most 1.0 (project row) | 0.031 | 0.0007 | 0.087 | 0.687 | met |
| Control logic bench and reset test, failed checks / unknown outputs | 0 / 0 | 0 / 0 | | | | met |
| Routed control logic, worst slack at the slow / fast corner (ns) | at least 0 | 0.58 / 0.39 | | | | met |
| Routed control logic, DRC and routing violations | 0 | 0 | | | | met |

The noise figure is an estimate from .noise with the I switches held on, as the specification
asks, referred through the gain measured at the 10 MHz offset. The input shunt lowers it by
raising that gain, while the gain inside the channel stays where it was (see below). The supply
current binds only at typ. The I/Q phase and gain difference read in the specification's 300 ns
run include the settling of the shunt's capacitance; run to 900 ns the two channels agree within
0.02 deg and 0.01 dB (design notes, "Noise margin"). The drawn core and the drawn bias generator
pass the kit's DRC with zero errors and match their schematics in LVS (`signoff run
signoff/core.toml` and `signoff run signoff/bias.toml`, SIGNOFF PASS in the same run). All seven
planted faults were caught in the same CI run: the switched Cf section's switch and DC device on
the output instead of the virtual ground in the core's schematic and layout together (the 1 Mbps
corner), a missing via on the mixer's legn line (LVS of the
core), a finger of the bias generator's core mirror left out (LVS of the bias block), a start-up
injector wired to the wrong node in the bias schematic and layout together (the receiver's
bias_start and the bias block's own row), the attenuator switch's gate on VSS in the core's
schematic and layout together (the model's P1dB falls below -10 dBm) and the attenuator decoded
in the wrong range (logic bench).

### In the channel

The specification reads gain at a 10 MHz offset, where the TIA inputs present several hundred ohm.
`make inchannel` runs the receiver with two -50 dBm tones 300 kHz and 1 MHz above the LO and fits
a first-order response through them. It ran once on the finished circuit (commit c9aeb1e, core
and bias extracted); the model row is the model with the committed cards of acc5861 (design
notes, "Receiver in its channel").

| Figure, in the channel (extracted core and bias) | Specification's range | typ | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| Passband gain, high range (dB) | 12 to 22 | 21.32 | 21.19 to 21.22 | 20.88 to 20.89 | 21.01 |
| Range step (dB) | 9 to 15 | 11.23 | 10.44 to 10.47 | 10.41 to 10.43 | 11.73 |
| Channel corner, high / low range (kHz) | 480 to 900 | 623 / 611 | 492 / 487 | 488 / 486 | 815 / 794 |
| Model, passband gain, high range (dB) | | 20.62 | 20.39 | 20.00 | 20.45 |

Every in-channel figure of the transistors lies inside the specification's range. The input
shunt raises the gain that the 10 MHz method reads, not the gain in the channel, which moved by
less than 0.1 dB. The nearest figure to a limit is the low range's corner at slow_hot, 486 kHz.
The model's corner reads 1 to 2% low, and its 477 kHz in the low range at slow_cold stands in
`signoff/pending`.

### The model

The model's parameters come from block benches at each corner (the TIAs' transimpedance, input
impedance, DC transfer and compression, and the mixer with the transformer, attenuator and a
network fitted to the TIA input), so its gain row is a prediction. It carries an in-channel gain
for each range and the IF current division towards the 10 MHz offset, and reads 0.49 to 0.64 dB
below the transistors by the specification's method, inside the 1 dB row but not yet at the
0.5 dB we aim for except at fast_hot (its mixer bench still runs the schematic switches; pending
item model_gain_aim). Its TIA is a second-order low-pass with a second set of values for RATE
high, and it follows the antenna impedance in each range and with EN low, blocks baseband signals
from the antenna with the LO static, loads its LO pins and starts after EN rises
(`tests/test_model_states.py`, `tests/test_model_lo.py`). Its P1dB in the low range at typ is
-3.80 dBm at 250 kHz and -1.38 dBm at 1 MHz above the LO, 0.51 and 1.02 dB above the transistors'
-4.31 and -2.40 dBm (`make compression` at 245eb18, before the input shunt), which stays open in
`signoff/pending`, as does its LO law (it scales its mixing by the supply).

| Other figure | Value | Source |
|---|---|---|
| MIM area of the core | 135,066 um2, largest unit 4,436 um2 | `make mim` at 70a2d8e, schematic and drawn netlists |
| Area of the drawn core | 569,288 um2 | extracted layout, LVS of signoff/core.toml in the CI run of 78cb420 |
| Area of the drawn bias generator | 20,192 um2 | extracted layout, LVS of signoff/bias.toml in the CI run of 16fe6f7 |
| Wiring capacitance of the core | 20,958 fF (20,846 fF kept in the reduced netlist) | extracted layout, `make extract` at 7632cdb |
| Output common mode at typ | 0.46 V | supply bench, extracted core, CI run of 16fe6f7 |
| Conversion phase, 28 of 30 mismatch samples at typ | mean 89.99 deg, sigma 0.53 deg | `make mismatch`, schematic, before the input shunt, see the design notes |

### 2 Mbps mode

RATE high takes 16.7 of each TIA's 30 pF of Cf out. The fixture's rows of the mode run in CI
(table above). The rows that need a receiver transient run in `make rate2m` (commit 688fd81, extracted core and
bias, SIGNOFF PASS, 16 minutes), and `make inchannel`'s 2 Mbps mode ran at typ only:

| Figure, 2 Mbps | Range | typ | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| Conversion gain, high range, 10 MHz offset method (dB) | 12 to 22 | 19.50 to 19.55 | 18.56 to 18.57 | 19.05 to 19.21 | 19.57 to 19.58 |
| Range step (dB) | 9 to 15 | 11.18 to 11.21 | 10.39 to 10.40 | 10.30 to 10.33 | 11.76 to 11.77 |
| I/Q phase / gain difference (deg / dB) | 85 to 95 / at most 1 | 90.37 / 0.046 | 89.94 / 0.017 | 89.86 / 0.161 | 90.51 / 0.010 |
| Noise figure 10 kHz to 1 MHz, referred through its own gain, estimate (dB) | at most 20 | 16.52 | 16.21 | 18.08 | 16.86 |
| In the channel: corner, high / low range, first order through 600 kHz and 1.2 MHz (kHz) | 960 to 1,800 | 1,041 / 1,014 | not run | not run | not run |

In the channel the mode raises the corner 1.67 times where the fixture shows 2.06, so the slow
corners may fall below 960 kHz there (pending item inchannel_2m). The TIA margin of the mode with
the LO stopped reads 55.2 deg at the crossing of ss, 1.08 V and 85 C with bcs passives and
53.8 deg over 12 mismatch samples there (pending item crossing_pm_tia_2m); every locked corner
holds. With EN low the receiver draws at most 0.687 uA (fast_hot), against 4.81 uA before the
standby pull-ups.

### CI time

`bash .ci/run` of commit 16fe6f7 in a fresh clone with an empty HOME on this project's 8-core
machine took 37.9 minutes (2,274 s) with exit 0 and SIGNOFF PASS on all three configurations,
over the specification's 30-minute aim. The spec group of signoff/kinrx.toml took 1,600 s and its
faults 505 s, and its benches took 250 CPU-minutes, 1.37 times the 182 of the review's run of
23ac98b, inside the 1.5 times that a two-core machine allows. The machine ran nothing else except
in the run's last four minutes, when the model's linearity run started beside the faults and the
drawn blocks' configurations. Every transient bench took 1.4 to 1.6 times its CPU time in the run
of acc5861 (conversion 48.8 against 30.2 CPU-minutes for the same ten runs), and the model bench
grew from 53.2 to 78.2 with its new block benches. The 2 Mbps mode adds 1 CPU-minute of .ac runs
and its fault 0.2. CI has not been timed on 2 cores. The table is printed by `python3 -m
kinrx.timing build/signoff/kinrx` from the run's folder.

| Bench | Runs | Longest run (min) | Wall, summed (min) | CPU (min) |
|---|---|---|---|---|
| model | 4 | 10.5 | 40.9 | 78.2 |
| conversion | 10 | 5.4 | 48.9 | 48.8 |
| ranges | 4 | 9.9 | 38.8 | 38.7 |
| noise | 4 | 5.0 | 18.3 | 18.7 |
| startup | 4 | 4.9 | 16.0 | 16.0 |
| supply | 10 | 2.4 | 15.6 | 15.5 |
| iq_match | 400 | 0.1 | 13.2 | 13.2 |
| match | 3 | 2.8 | 7.4 | 7.3 |
| flow | 1 | 1.8 | 1.8 | 1.8 |
| loop_tia, loop_cm, baseband (both rates), logic, standby | 29 | 0.2 | 2.4 | 2.2 |
| fault: start-up kick drain (bias redrawn, startup) | 4 | 3.4 | 6.7 | 6.7 |
| fault: attenuator gate on VSS (layout and extraction rebuilt, model at typ) | 1 | | | 2.9 |
| fault: switched Cf section on the output (layout and extraction rebuilt, baseband) | 4 | 0.1 | 0.2 | 0.2 |
| fault: attenuator decoded in the wrong range (logic) | 1 | 0.1 | 0.1 | 0.1 |
| all of signoff/kinrx.toml | 479 | | | 250 |

The open items are listed in `signoff/pending`: the model's compression against the
transistors, its LO law, its gain prediction against the 0.5 dB aim, and its in-channel corner,
which reads 1 to 2% below the transistors' (design review MC-9, R-15 and R-18).

## Use

Two commands do all the set-up on a fresh machine and need only the tools listed below.

| Command | What it does |
|---|---|
| `make demo` | draws and extracts the core, then runs the whole receiver at the typical corner (conversion bench) and prints gain and I/Q balance |
| `make check` | runs the Python tests, draws and extracts the core and the bias generator, then `signoff run` on `signoff/kinrx.toml`, `signoff/core.toml` and `signoff/bias.toml`, and prints the open items |

`.ci/run` installs the Python packages and calls `make check`. Other targets:

| Target | What it does |
|---|---|
| `make layout` | runs `layout/kinrx_core.tcl` and `layout/bias.tcl` in Magic, writes `build/layout/kinrx_core.gds` and `build/layout/bias.gds`, and regenerates `doc/kinrx_core.png` and `doc/bias.png` |
| `make extract` | extracts the core and the bias generator with `signoff extract` and reduces the core's netlist for the receiver benches (`layout/reduce_extracted.py`) |
| `make crossings` | the blocks' benches at the specification's crossings (`bench/crossings.toml`), outside CI |
| `make mismatch` | 30 conversion transients at typ and 200 samples of the I/Q balance bench at each locked corner (`bench/mismatch.toml`), outside CI |
| `make inchannel` | the receiver (extracted core) with two -50 dBm tones inside the channel (300 kHz and 1 MHz above the LO, 4 us, at 1 Mbps; 600 kHz and 1.2 MHz, 2.5 us, at 2 Mbps) in each range, at the four locked corners at once, and the model with each corner's committed card, against the specification's ranges (`bench/inchannel.toml`); then a table beside the specification's methods from the last run of `signoff/kinrx.toml`, outside CI |
| `make rate2m` | the 2 Mbps mode's rows that need a receiver transient (conversion gain, range step, I/Q balance and the noise figure from 10 kHz to 1 MHz referred through the mode's own gain) at the four locked corners (`bench/rate2m.toml`), outside CI |
| `make mim` | the MIM area from the netlists |
| `make compression` | the model bench at typ, then the transistors in the low range at -30 dBm, -10 dBm and the model's P1dB with tones 250 kHz and 1 MHz above the LO, against the model (about 20 CPU-minutes a point, two at a time; `POINTS=250e3:-3.4` runs only the points named), outside CI |
| `make linearity` | the model's in-channel IIP3 and its blocking levels at 3 and 10 MHz at the four locked corners in both ranges, then the transistors (extracted core) at typ at the model's answers, two transients at a time (`LINEARITY_POINTS=` names the points, `LINEARITY_CORE=--schematic` takes the schematic core); the table is `build/linearity/table.md`, outside CI |
| `make cards` | the model bench at the four locked corners at once, and each fitted card in `model/cards/` (about six minutes alone on the machine) |
| `make datasheet` | draws `doc/baseband_response.png`, `doc/noise_density.png`, `doc/compression.png` and `doc/kinrx_core.png` from the last sign-off run and `make compression` (`RUN=` another run folder, `PLOTS=` some of them) |
| `make logic` | the control decode's testbench on the RTL and the synthesised gates (Icarus) |
| `make flow` | the OpenROAD flow of the decode with timing at both corners and DRC |
| `make ctrl` | rewrites `circuit/ctrl.sp` from the routed netlist after a change to the RTL or the flow |

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`),
ngspice 45, OpenVAF, Magic and KLayout's Python module (`$PYTHON_EXE`) with the IHP SG13G2 0.3.0
kit under `$PDK_ROOT/ihp-sg13g2`, Icarus Verilog, Yosys and OpenROAD with the OpenROAD flow in
`$FLOW_HOME` (ihp-sg13g2 platform), Python 3 with NumPy, matplotlib and Pillow, and pytest. Only a run whose last line is
`SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` the verdict is `SIGNOFF OPEN`.

## Layout of the repository

| Path | Contents |
|---|---|
| `circuit/` | one block a file: `xfmr.sp`, `atten.sp`, `mixer.sp`, `tia.sp`, `cmfb.sp`, `bias.sp`, `ctrl.sp` (generated by `make_ctrl.py`), `core.sp` (kinrx_core), `kinrx.sp` |
| `model/` | the Verilog-A model `kinrx.va` and its fitted cards of the locked corners in `cards/` |
| `rtl/`, `flow/` | the control decode in SystemVerilog with its testbench, and the OpenROAD flow script, settings and SDC |
| `layout/` | the Magic Tcl scripts of the core and the bias generator with their shared drawing procedures (`draw.tcl`), the EXTBlock step, the PNG generator and the netlist reduction |
| `bench/` | plain ngspice decks, one for each bench, shared stimulus and fixture, the bench lists, the cell lists, and the crossings, mismatch and in-channel configurations |
| `kinrx/` | Python measurements run after the benches (tone fit, switch DC, Tian's loop gain, filter corner, R_term, noise figure, start-up gate and time), the command benches (noise, model), the model's fit, the compression and in-channel runs, the readers of the logic and flow reports and of a run's values.csv, and the per-bench timing of a run |
| `scripts/` | the MIM total and the datasheet's plot generator |
| `tests/` | tests of those measurements and of the netlist reduction, inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the three configurations (receiver, drawn core, drawn bias generator), the locked limits and the pending list |
| `doc/` | datasheet, design review table, design notes, the datasheet's plots and the layout picture |

## Blocks

| Block | Ports | Contents |
|---|---|---|
| kinrx | ANT_P ANT_N LO_0 LO_90 LO_180 LO_270 RANGE EN RATE BBI_P BBI_N BBQ_P BBQ_N VDD VSS | top level, joins the loop port pairs and the bias block's IB_I and IB_Q into IB_TIA |
| xfmr | ANT_P ANT_N RF_P RF_N | lumped transformer, outside the drawn core |
| kinrx_core | RF_P RF_N LO_0 LO_90 LO_180 LO_270 BBI_P BBI_N BBQ_P BBQ_N AI_P AI_N AQ_P AQ_N CMI_O CMI_I CMQ_O CMQ_I IB_TIA IB_CMI IB_CMQ VCMREF ATT_ON CF_ON BIAS_EN VDD VSS | the drawn core: mixer, attenuator, two TIAs sharing one tail reference (IB_TIA, 20 uA), two CMFB amplifiers |
| atten | RF_P RF_N ATT_ON VSS | 2 x 73 ohm rppd with a 320 um NMOS switch, across the tank, drawn on the core's mixer axis |
| mixer | RF_P RF_N LO_0 LO_90 LO_180 LO_270 IFI_P IFI_N IFQ_P IFQ_N LEGP LEGN VSS | tank MIM, 655 ohm rppd per leg, eight 48 um NMOS switches, 3 pF on each IF node |
| tia | INP INN AOP AON OUTP OUTN CMC IBIAS CF_ON BIAS_EN VDD VSS | PMOS pair at 180 uA with degenerated NMOS loads, NMOS second stage, Miller compensation, Rf 7.5 kohm, Cf 30 pF of which 16.7 pF is joined to the input by a 40 um NMOS switch (CF_ON) and held at the input's level by a long NMOS when open, a standby pull-up on IBIAS, an input shunt (90 ohm per side into 15 pF across the inputs and an NMOS capacitor of 10,000 um2 from each side to VSS), degenerated 20 uA input sinks |
| cmfb | OUTP OUTN VCMREF CMC IBIAS BIAS_EN VDD VSS | resistive sense with a replica sink, so the outputs sit at VCMREF plus the input-sink lift; standby pull-ups on IBIAS and CMC |
| bias | BIAS_EN BIAS_ENB IB_I IB_Q IB_CMI IB_CMQ VCMREF VDD VSS | constant-gm beta multiplier with start-up, four 10 uA outputs, VCMREF; drawn as its own block |
| ctrl | EN RANGE RATE BIAS_EN BIAS_ENB ATT_ON CF_ON VDD VSS | BIAS_EN = EN, BIAS_ENB = not EN, ATT_ON = EN and not RANGE, CF_ON = EN and not RATE, as ten kit cells from the routed netlist of `rtl/kinrx_ctrl.sv` (input and output buffers, inv_1, two nor2b_2, and a buf_2 each for ATT_ON and CF_ON) |

## Using the model

`model/kinrx.va` has the ports of `kinrx` in the same order. The model bench fits its parameters at
each corner from block benches (see the design notes), and the fitted cards of the four locked
corners are kept in `model/cards/` (`typ.mod`, `slow_cold.mod`, `slow_hot.mod`, `fast_hot.mod`).
`make cards` regenerates them, the four model benches at once, and writes the command and commit
into each card's first line. The model's defaults are only near a typ fit, so a deck should load a card. From Python,
`kinrx.fit.card_parameters(path)` reads a card into a dictionary of parameters, and
`kinrx.fit.inchannel_gain(values, "high", frequency)` gives the model's gain for a tone that far
above the LO.

Compile the model with OpenVAF and load it before the circuit is parsed. This deck, run from the
project's root after `openvaf model/kinrx.va -o kinrx.osdi`, drives the typ card with a -40 dBm
tone 300 kHz above the LO through a floating 100 ohm antenna and prints the high range's gain;
`tests/test_model_card.py` runs it in both modes.

```
* kinrx model: a -40 dBm tone 300 kHz above the LO in the high range
.include model/cards/typ.mod
.param vdd=1.2 flo=2.44g period={1/flo} edge=20p width={period/4-edge}

vdd vdd 0 {vdd}
ven en 0 {vdd}
vrange range 0 {vdd}
* rate=1 selects the 2 Mbps channel
.param rate=0
vrate rate 0 {rate*vdd}
v0 lo_0 0 pulse(0 {vdd} 0 {edge} {edge} {width} {period})
v90 lo_90 0 pulse(0 {vdd} {period/4} {edge} {edge} {width} {period})
v180 lo_180 0 pulse(0 {vdd} {period/2} {edge} {edge} {width} {period})
v270 lo_270 0 pulse(0 {vdd} {3*period/4} {edge} {edge} {width} {period})
* 100 ohm antenna, floating; an EMF of 6.32 mV is -40 dBm available
vant emf ant_n sin(0 6.32m {flo+300k})
rant emf ant_p 100
nrx ant_p ant_n lo_0 lo_90 lo_180 lo_270 range en rate bbi_p bbi_n bbq_p bbq_n vdd 0 kinrx_fit

.control
pre_osdi kinrx.osdi
tran 10p 5u 0 10p
let out = v(bbi_p) - v(bbi_n)
meas tran swing pp out from=1.5u to=5u
let gain_db = 20 * log10(swing / 2 / 3.16m)
print gain_db
.endc
.end
```

| Part | Model | Parameters |
|---|---|---|
| Antenna port | 3.2 ohm below 100 kHz (the transformer's primary), the transistors' impedance at the LO in each range and with EN low (a series R, L and C), 1 Gohm from each pin to VSS | `r_primary`, `r_ant_*`, `x_ant_*`, `f_ant`, `l_ant`, `r_float` |
| Mixer | IF current per volt at the port, with the mixer's output resistance and capacitance at baseband, in each range; the port reaches it through the transformer's first-order high-pass, and the LO wave is scaled by the supply | `gm_*`, `r_mix_*`, `c_mix_*`, `tau_xfmr`, `mixing` |
| LO pins | a capacitor from each pin to VSS | `c_lo` |
| TIA input | r3 + l3 across r4 + c1 and r1 + (l1 \|\| r2), fitted to the TIA's input impedance | `zin_*` |
| TIA | transimpedance at DC and a second-order low-pass, inverting, with a second set for RATE high | `zt`, `f_tia`, `q_tia`, `zt_fast`, `f_tia_fast`, `q_tia_fast` |
| Output stage | tanh limit on the current into its load, y + tau dy/dt | `swing`, `load_tau` |
| Noise | white and 1/f, referred to the port, in each range | `noise_*` |
| Levels | output common mode, supply current, output resistance with EN high and low, start-up time after EN rises | `vcm`, `idd`, `rout`, `rout_off`, `t_start` |

The LO inputs take four 25% rail-to-rail phases, as the transistors do. The model scales its
mixing by the supply, so a lower LO costs it more gain than the transistors. The gain is
referred to half the source EMF of a 100 ohm differential antenna. With a static LO (a phase held
high, or every phase low) the antenna reaches the outputs only through the transformer's coupling
at baseband. In .ac the port presents the impedance that the transistors give with the LO running
when EN is high, and with the LO static when EN is low. For `.noise`, hold every LO phase low: the
output noise is then the receiver's added noise, and the antenna's own 2 G^2 kT Rs must be added
by hand.
