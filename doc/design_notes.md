# Design notes

Design failures met while building the first cut, with cause and fix. Figures are from the
schematic, in the runs named beside them.

## Bias

- **Start-up pull-up drew a standing current.** The weak PMOS that lifts the start-up node was
  0.5/20 um and drew 0.84 uA at typ after start. It is now 0.3/60 um, which leaves 0.1 to 0.3 uA
  over the corners (block bench of the bias at the five corners).
- **The zero-current state is stable without the start-up at slow_cold.** With the injector
  removed the core stayed at 60 pA for 40 us at slow_cold, while at typ it started on leakage. The
  start-up stays, and the startup bench covers both ramps and a late enable.

## Mixer and attenuator

- **Tank tuned low.** The first tank peaked at 2.379 GHz because the open attenuator switch adds
  about 90 fF across the tank. The tank MIM was cut from 9.6 um to 9.25 um a side.
- **The open attenuator loads the tank.** With 90 ohm halves the switch's off capacitance sits
  behind the resistors and dissipates, so the high-range tank load fell to 1.36 kohm and the range
  step fell to 9.6 dB at the slow corners. The halves are now 73 ohm, which brought the step back to
  11.2 to 12.7 dB over the corners. The switch is still 320 um for 20 ohm at ss, 1.08 V and 85 C,
  and its off capacitance still costs high-range gain; a smaller switch is the next step now that
  the RF side is known to sit at VCMREF rather than 0.45 V.
- **Mixer switches oversized.** The first cut sized the switches for 100 ohm with the source at
  0.45 V, which took 110 um and about 240 fF of gate per LO phase. The IF nodes sit at VCMREF
  (0.23 V at slow_cold, 0.35 V at ss, 1.08 V, 85 C), where 48 um gives 34 and 62 ohm, so the
  switches are now 48 um.

## TIA and CMFB

- **Low loop gain.** The first-stage NMOS loads at L = 1 um sat at Vds near Vgs with poor output
  resistance, so the DC loop gain was about 20. Loads and second stage moved to L = 2 um.
- **Inputs 21 mV above VCMREF.** The CMFB's copy mirror at L = 1 um worked at 0.72 V against 0.30 V
  on its diode. L = 2 um for the copy and diodes, a wider error pair and twelve source units bring
  the error under 1 mV at the three corners.
- **Nulling resistor too large.** At 4 kohm or more the loop gain flattened near unity at
  slow_cold, the crossover moved to 50 to 70 MHz and the margin with the inputs open fell to 27 to
  40 degrees. It is now 3.4 kohm.
- **A large-L/C loop break read 114 degrees where Tian's probe read 64** at fast_hot, because the
  break leaves the amplifier output unloaded. Only Tian's probe is used.
- **Input noise above the plan.** A 100 um2 pair gave 14.6 nV/rtHz at 100 kHz; at 200 um2 it was
  12 nV/rtHz against the plan's 5. The pair's thermal floor alone was about 7.5 nV/rtHz
  differential at 60 uA, the NMOS loads added about 3 nV/rtHz each, and the PMOS 1/f corner was
  100 to 200 kHz. The noise figure read 24 dB; the fix is the second attempt below.
- **Gain 4.6 dB below the plan.** With Rf = 7.5 kohm the conversion bench read 13.4 dB at typ
  against the 18 dB budget. The 10 MHz test tone sees a virtual ground of a few hundred ohm, the
  open attenuator loads the tank, and the transimpedance at 10 MHz is taken with the switches off.
  Rf is now 10 kohm with Cf 20.6 pF (corner 668 to 686 kHz in the baseband bench at typ), and the
  CMFB's replica legs follow Rf so the output lift tracks.

## Benches

- **A measure built on another measure reran the analysis.** In the supply bench,
  `.meas tran idd_ma param='-idd_avg*1e3'` made ngspice run the transient a second time at the end
  of the control section and then report the measure as failed. Figures derived from a measure are
  now computed with `let` in the control section.
- **Vectors made with `let` belong to the plot of the last analysis**, so a value computed before
  an .ac was gone after it. Each derived value is printed before the next analysis.

## Noise at the slow, hot corner

- **The noise figure missed at slow_hot.** 21.9 dB at ss, 1.08 V, 85 C with wcs passives, with
  43.5 uV at the output and a gain of 14.9 dB (`signoff sim signoff/kinrx.toml noise --corner
  slow_hot --samples 0`, commit b17c812, schematic). The series resistors gave 41% of the output
  noise, the TIA pair 25% and R_term 10%. Of the 1.48 dB of gain lost against typ, the switch
  overdrive took 0.16 dB (LO raised to restore it in a scratch run), the tank tuning 0.30 dB, and
  the TIA input impedance at 10 MHz about 1.2 dB: with the switches off it rose from 808 to
  1,127 ohm, because the loop crosses over below the test offset there. VCMREF was therefore left
  alone. The fix is the third noise attempt below.
- **The damping network is needed by the loop as well.** Without the series RC across the inputs
  the TIA margin with the LO stopped falls to 51.9 deg at ss, 1.08 V, 85 C with bcs passives and
  51.2 deg at fast_hot. Its effect on gain and noise figure is at the 10 MHz test offset only; at
  a 1 MHz IF the gain is 19.32 dB with it and 19.43 dB without (slow_hot, schematic, review run).

## I/Q matching

- **Each TIA had its own tail reference.** Mismatch switched on in one device group at a time
  (100 samples at typ, first cut) gave a sigma of the I-minus-Q transimpedance phase at 10 MHz of
  1.61 deg from the TIA bias diodes, 1.42 deg from the bias block's I and Q outputs, 0.67 deg from
  the first-stage loads, 0.51 deg from the tails and 0.36 deg from the second-stage drivers,
  2.01 deg in all. The phase follows the I-minus-Q tail current at about 1.2 deg per percent. Both
  TIAs now hang from one IB_TIA node, so their two bias diodes form one reference, and the tails
  are 72 units of 2/2 um.
- **Then the load degeneration set it.** After the shared reference the spread at slow_cold was
  0.79 deg from the 1/5.8 um load degeneration resistors, 0.58 deg from the drivers and 0.38 deg
  from the tails. The resistors are now 4/23.2 um, the same value with 16 times the area.
- **Larger drivers cost phase margin.** Drivers of 34/4 um took the spread at slow_cold to
  0.53 deg, but their gate capacitance on the first-stage output cost 3 to 6 deg of TIA margin
  (59.5 deg at fast_hot, 55.6 deg in 12 mismatch samples at ss, 1.08 V, 85 C with bcs passives).
  They are back at 17/2 um.

## Extracted core

- **Magic writes every finger as a device.** The core's 178 devices became 2,374, with 1,403
  wiring capacitors, and a 60 ns supply transient of the receiver took about 14 minutes at typ.
  `layout/reduce_extracted.py` merges parallel fingers (summing width, finger count and junction
  areas on their nodes) and drops wiring capacitors below 0.5 fF, which hold 97 of 13,159 fF. The
  same transient then took 54 s with the same supply current, and sign-off simulates that netlist
  (`extracted` in signoff/kinrx.toml), which it matches against the schematic first.
- **Probes into the mixer did not reach the extracted nets.** A bench names a net of the
  schematic as `xdut.xcore.xmix.legp`, but the flat extracted core calls it `xmix_legp`, and the
  ngspice deck is not rewritten. The mixer legs are now ports of the mixer and nets of the core,
  so one name serves both netlists.
- **Device parameters are gone after extraction.** The benches read the series resistance as
  `@n.xcore.xmix.xrsp.nr1[r_dc]`; the extracted netlist renumbers devices. The supply and noise
  benches now measure both series resistors with a unit .ac current through the legs while every
  switch is off, and the conversion bench no longer prints the RF-removal share, which needed the
  capacitor's value.

## Supply feed of the core

VDD, VSS, VCMREF and IB_TIA each run on one Metal4 spine per half, left of the device rows, from
the mixer axis out to the last track that uses them. Their pins sit on the axis, where the two
spines meet, so each half draws its current along its own spine only and both halves see the same
wire. RF_P and RF_N drop to the axis beside the tank. We chose the axis over a mirrored pair of
pins at the outer ends because a pair would move the join into the wiring above the core, which
would then have to be symmetric as well. Every per-channel pin (BBI/BBQ, AI/AQ, CMI/CMQ,
IB_CMI/IB_CMQ, LO_0/LO_90, LO_180/LO_270) sits at the mirror image of its partner. The pin test
of the drawn core checks both on a GDS that it draws itself.

Extraction keeps capacitance only, so the spine resistance is worked by hand. Metal4 is 88 mohm/sq
at typ and 103 mohm/sq at the high-resistance corner in the PDK's Magic extraction rules
(`libs.tech/magic/ihp-sg13g2-extract.tech`), and 0.088 ohm/sq in its typical ITF stack
(`libs.tech/parasitics/itf/sg13g2_typ.itf`). The lengths and widths come from the layout script.
Before this change the pins sat at the outer end of the I spine (VDD at 183.8 um, VSS at 314.4 um,
VCMREF at 211.9 um from the axis), so the Q half's current ran down the I spine and up its own.

| Net | Spine width (um) | Tracks, distance from the axis (um) | Old feed, I half (ohm) | Old feed, Q half (ohm) | Axis feed, each half (ohm) |
|---|---|---|---|---|---|
| VDD | 4.0 | 183.3 | 0.01 | 8.08 | 4.03 |
| VSS | 4.0 | 61.9, 90.6, 313.9 | 1.38 | 12.46 | 5.54 |
| VCMREF | 0.4 | 211.4 | 0.11 | 93.1 | 46.5 |
| IB_TIA (unchanged) | 0.4 | 186.0 | 40.9 | 40.9 | 40.9 |

Each half draws 351 uA from VDD and returns 331 uA to VSS (operating point of the schematic at
typ). The VSS figure is weighted by where that current enters, 239 uA at the resistor track
(loads, sinks and references through their degeneration) and 92 uA at the driver track, which
here also counts the few uA of the CMFB diodes on the innermost track. VCMREF drives gates only,
so it carries no DC current and was left out of the runs below.

The worked resistance was put into the schematic core (circuit/core.sp as bench/cells.toml gives
it, at commit 850d47a, which this change leaves alone) as four resistors in a scratch copy, one in
each half's VDD and VSS feed of its TIA and CMFB, and iq_match was run at typ without samples
through a scratch configuration that includes bench/receiver.toml and bench/cells.toml (`signoff
sim scratch.toml iq_match --corner typ --samples 0`, about 1 s a run). "0" below is 1 mohm.

| Feed | VDD, I / Q (ohm) | VSS, I / Q (ohm) | I minus Q phase at 10 MHz (deg) | Gain difference (dB) |
|---|---|---|---|---|
| none | 0 / 0 | 0 / 0 | 7e-9 | 0.0000 |
| old, resistance in the Q half only | 0 / 8.08 | 0 / 12.46 | 3.21 | 0.124 |
| old, both halves as worked | 0.01 / 8.08 | 1.38 / 12.46 | 3.19 | 0.123 |
| old, Q half VDD only | 0 / 8.08 | 0 / 0 | 3.09 | 0.117 |
| old, Q half VSS only | 0 / 0 | 0 / 12.46 | 0.12 | 0.007 |
| axis feed | 4.03 / 4.03 | 5.54 / 5.54 | 1.3e-8 | 0.0000 |

Nearly all of the error comes from VDD. Both tails hang from one IB_TIA node, so the 2.8 mV that
the Q half's current drops along 8.08 ohm comes straight off the Q tail's gate-source voltage.

On the extracted core (bias, attenuator and control as schematics) the axis feed moved nothing that
the runs print. iq_match at typ without samples reads 9.29e-5 deg and 6.7e-6 dB, and the baseband
bench at typ reads 643.32 to 683.01 kHz and 14.36 kohm at 100 kHz, both before (commit 850d47a) and
after (commit d9ce718), with `signoff sim signoff/kinrx.toml iq_match --corner typ --samples 0` and
`signoff sim signoff/kinrx.toml baseband --corner typ` after `make layout extract`. The drops to
the axis add 2 fF of wiring (13,161 fF, 13,064 fF kept), on RF_P and RF_N. `signoff run
signoff/core.toml` at d9ce718 ends in SIGNOFF PASS (DRC, LVS, extraction, filter corner of the core
alone 560 to 827 kHz), in 52 s.

- **The supply reached the Q half only through the I half.** VDD, VSS and VCMREF were pinned at the
  outer end of the I spine, so the Q half saw 8.08 ohm of VDD and 12.46 ohm of VSS against 0.01 and
  1.38 ohm in the I half, and the schematic with those resistors reads 3.19 deg of I minus Q phase
  at 10 MHz with no mismatch, against a +/-3 deg row. Extraction keeps capacitance only, so no row
  saw it. The shared nets are now pinned on the axis, where the two spines meet.

## Margins to watch

- The 2 Mbps fixture corner spreads 1.80:1 over the corners and ranges against the row's 1.875:1.
  Over 30 mismatch samples (`signoff sim signoff/kinrx.toml baseband --at rate=1 --samples 30`
  at 688fd81) the low range at slow_cold reaches 961.05 kHz against 960, and fast_hot 1,764.9 kHz
  against 1,800. The mode's TIA margin at slow_hot is 58.9 deg over the same samples.
- The start-up gate accepts an output common mode up to VCMREF + 0.30 V. At fast_hot the designed
  lift is 0.29 V (VCMREF 0.40 V, output common mode 0.69 V), because the input sinks follow the
  constant-gm current up with temperature. A change that raises the lift further will trip the
  gate before anything else fails. With the second TIA the lift at fast_hot is 0.27 V.
- The noise figure on the extracted core is 17.63 dB at slow_hot, 0.37 dB inside the project's
  18 dB row (see "Noise margin").
- The TIA margin with the LO stopped is the tightest loop figure, and the input shunt holds
  it. Its lowest value is at ss, 1.08 V, 85 C with bcs passives (58.2 deg over 12 samples).
- The core-alone filter corner reads 886 kHz at fast_hot, 14 kHz under its limit, and the
  highest corner of the receiver's fixture is at ss, 1.08 V, 85 C with bcs passives (864 kHz on
  the schematic).
- The switch DC current under mismatch reaches 0.76 uA at typ (the CI row, 6 samples) and
  0.90 uA at fast_hot (6 samples, outside CI), against 1.0 uA; it was 0.27 uA at typ before the
  input shunt, and its cause is not settled.

## Noise figure attempts

The noise figure row was missed by the first cut. Each attempt is recorded here with its command,
figures and date.

1. 2026-12-22, first cut (pair 2 x 400/0.5 um at 60 uA, NMOS loads 24/2 um, sinks 40/2 um at
   20 uA, Rf 10 kohm). `signoff run signoff/kinrx.toml`: 24.2 dB at typ, 24.4 dB at slow_cold,
   23.9 dB at fast_hot. Integrated output noise 64.4 uV rms at typ, of which the input pair gives
   43 uV (flicker and channel noise about equal), the NMOS loads 27 uV, the input sinks 25 uV and
   the series resistors 24 uV. The passive part alone (series resistors, R_term and Rf) would give
   about 17.7 dB, so the TIA's own devices must fall to about 25 uV for 20 dB.
2. 2026-12-22, pair tail 180 uA with 2 x 4000/1.2 um devices in weak inversion (4800 um2 of gate
   each), NMOS loads 384/2 um with 1.5 kohm of rppd degeneration, sinks 80/2 um with 7.2 kohm,
   Miller capacitor 10 pF and nulling resistor 5.5 kohm, Cf 21 pF. The TIA devices now give
   23.7 uV of the output noise instead of 56 uV (TIA fixture at typ), and each TIA draws about
   105 uA more. `signoff sim signoff/kinrx.toml noise --corner typ --samples 0`: 19.4 dB at typ,
   38.6 uV rms at the output. The CI run of commit 481ca2d gives 19.4 dB at typ and slow_cold
   and 19.3 dB at fast_hot, so the row is met with about 0.6 dB to spare.

What did not help in the second attempt: rppd first-stage loads into a shared common-mode sink
(the first-stage gain collapsed and the loop gain at 650 kHz fell to 3.1); long or wide loads
without degeneration (7 to 11 uV a side); more pair current at the old 200 um2 (its 1/f stayed at
21 uV a device); a 1.5 um pair at equal area (moderate inversion, more thermal noise); 9.3 kohm of
sink degeneration (no drain margin left at any corner). The pair's thermal noise now sets the
floor, and the degenerated sinks come second, limited by the 0.23 V input level at slow_cold.
PSP's 'igig' term at baseband is the part of the channel noise that is correlated with the
induced gate noise; it is flat below 1 MHz and falls with the channel noise.

3. 2026-12-22, after slow_hot was added to the locked corners (21.9 dB there, see above). Series
   resistors 655 ohm, Rf 7.5 kohm, Cf 28 pF, and a 2 x 250 ohm plus 15 pF series RC across each
   TIA's inputs. `signoff sim` of the noise bench on the schematic with estimated wire loads:
   17.14 dB at typ, 16.61 dB at slow_cold, 18.60 dB at slow_hot, 17.42 dB at fast_hot, and
   18.03, 17.79, 16.08 and 15.99 dB at the crossings ff, 1.32 V, 85 C (wcs), ff, 1.08 V, 85 C
   (bcs), ss, 1.08 V, -40 C (bcs) and ff, 1.32 V, -40 C (wcs). With the matching change on top
   the review read 18.82 dB at slow_hot. On the extracted core the CI run of commit b626272 gives
   18.0, 17.5, 19.4 and 18.3 dB at typ, slow_cold, slow_hot and fast_hot, so the row is met with
   0.57 dB to spare at slow_hot.

What did not help in the third attempt, all at slow_hot on the schematic: a Miller capacitor 15%
smaller (gain 14.77 dB against 14.90, so a faster amplifier alone does not bring the gain back);
655 ohm series resistors without the damping network (20.33 dB, gain 16.39 dB); 430 ohm with Rf
6.5 kohm and Cf 32 pF (19.75 dB, and the low-range channel corner fell to 505 kHz at slow_cold).
An ideal 1 kohm and 10 pF damping gave 19.13 dB and 500 ohm with 20 pF 18.40 dB; 500 ohm with 15 pF
was kept for its MIM area.

## Noise margin

The noise figure held its 20 dB row by 0.55 dB at slow_hot (19.45 dB on the extracted core, CI
run of 23ac98b), and we wanted it at 18.0 dB or less at every locked corner. The fixture's output
noise barely depends on the circuit at the 10 MHz offset, but the gain that the estimate is
referred through does: the TIA inputs present several hundred ohm there, because the loop has run
out of gain, and that is in series with the series resistors. A shunt across the inputs that is
low at 10 MHz and high inside the channel therefore lowers the estimate without changing the
channel gain. The damping network already was such a shunt, so we grew it.

We sized it with the noise bench at slow_hot, on the schematic (a scratch configuration
with the schematic cells of bench/cells.toml) and on the extracted core with the
candidate edited into a scratch copy of the reduced netlist. The extracted core read about
1 dB worse than the schematic before the change, because its conversion gain is 1 dB lower (18.28 against
17.27 dB at slow_hot), while the fixture's output noise is the same to four digits. Every NMOS candidate in this
table has its gate on VDD.

| Damping per side | NF, schematic (dB) | NF, extracted (dB) | Output noise (uV) | TIA margin, LO stopped, slow_hot / ss_bcs_hot, schematic (deg) |
|---|---|---|---|---|
| 250 ohm, 15 pF floating MIM (before) | 18.46 | 19.45 | 43.0 | 64.8 / 59.1 |
| 250 ohm, 30 pF floating MIM | 17.98 | | 43.4 | |
| 125 ohm, 30 pF floating MIM | 17.67 | | 43.4 | |
| 62 ohm, 60 pF floating MIM | 17.05 | | 44.2 | 61.2 / 56.7 |
| 125 ohm, 120 pF NMOS to VDD | 17.37 | 17.94 | 44.2 | 66.4 / 62.7 |
| 250 ohm, 120 pF NMOS | 17.89 | | 44.3 | 76.4 / 72.9 |
| 125 ohm, 240 pF NMOS | 17.59 | | 46.5 | 70.8 / 68.0 |
| 62 ohm, 120 pF NMOS | | 17.58 | 44.1 | 59.5 (extracted, slow_hot) |
| 62 ohm, 180 pF NMOS | | 17.46 | 45.1 | 60.7 (extracted, slow_hot) |
| 90 ohm, 150 pF NMOS to VDD, Cf 30 pF (attempt 1, Cf later 31 pF) | | 17.58 | 44.1 | 62.3 (extracted, slow_hot) / 60.2 |

Attempt 1 of the noise margin, 2026-12-23: the floating capacitor was replaced by one NMOS
device per side with the gate on VDD and the channel on the damping node, 150 pF per side
(w=1240u l=10u), 90 ohm, Cf 31 pF, drawn at commit 4d30512.

- **The capacitance is the lever, and MIM cannot pay for it.** Doubling the floating capacitor
  took 0.5 dB off, but 60 pF across each TIA would need 80,000 um2 of MIM against the 20,000 um2
  left in the core's budget. A thin-oxide NMOS device gives 12.1 fF/um2 in inversion (ss,
  1.08 V, 85 C), eight times MIM, and uses none of the MIM budget.
- **Too much capacitance raises the noise inside the band.** At 240 pF per side the shunt is
  about 1.3 kohm differential at 500 kHz, which raises the amplifier's noise gain, and the output
  noise grew by 8%. The noise figure was then worse than at 120 pF.
- **A lower damping resistor costs TIA margin.** 62 ohm took the margin with the LO stopped
  to 59.5 deg at slow_hot on the extracted core, which leaves too little at the ss, 1.08 V, 85 C
  crossing with bcs passives. We kept 90 ohm.
- **The shunt lifts the channel corner, most at the fast corners.** With Cf at 30 pF the
  core-alone row read 905 kHz at fast_hot (`signoff run signoff/core.toml`, drawn core), where
  that bench's typical bias gives the amplifier less loop gain than the receiver's. Against the
  old network scaled to the same Cf the shunt lifts the corner by about 17% at fast_hot and 5%
  at slow_cold.
- **The gates on VDD leaked.** The drawn attempt met the noise target (16.10, 15.55, 17.54 and
  16.67 dB at typ, slow_cold, slow_hot and fast_hot, `signoff sim signoff/kinrx.toml noise
  --corner ...` at 4d30512), but the review before merging (design review AR-6 to AR-13) found
  18.9 uA of gate current at fast_hot, a switch DC current of up to 1.30 uA over 6 samples at
  fast_hot against the 1.0 uA row, standby at 6.36 uA against 4.81 uA, and supply ripple at the
  output 18 dB higher. Measured on a 10 x 10 um device at ff, 85 C with 0.87 V across, the NMOS
  gate passes 37 nA per 100 um2 and a PMOS gate 7.9 nA.

Attempt 2, 2026-12-23 (the design as built): the NMOS capacitors have the gate on the damping
node and the channel, source, drain and bulk on VSS, and the floating 15 pF MIM stays. With
0.24 to 0.45 V on the gate the device is only moderately inverted: 0.29 to 1.15 pF per 100 um2
from 0.2 to 0.6 V at ss, -40 C, and 0.89 to 1.21 pF at ff, 85 C (a scratch .ac of a 10 x 10 um
device). The fingers are 2 um long so that the weakly inverted channel still follows at 10 MHz,
which a quasi-static model would not show. The capacitance is therefore largest at the fast,
hot corners and smallest at the cold ones, which spreads the channel corner further, and the
floating 15 pF holds the TIA margin at the cold corners. Candidates were run on the extracted
core with the devices edited into a scratch copy of the reduced netlist (Cf 31 pF unless named):

| MOS per side (gate area) | NF slow_hot (dB) | Fixture corner slow_cold (kHz) | Core-alone corner fast_hot (kHz) | TIA margin, worst locked / ss_bcs_cold crossing over 12 samples (deg) |
|---|---|---|---|---|
| 15,000 um2, no floating MIM | 17.55 | 504 to 531 | | 60.6 / 54.9 |
| 15,000 um2 and the floating 15 pF | 17.52 | 512 to 540 | 888 | 62.7 / 56.6 |
| 12,480 um2 and 15 pF | 17.54 | 510 to 538 | 871 | |
| 10,000 um2 and 15 pF (kept, Cf then 30 pF) | 17.59 | 508 to 535 | 850 | |

Without the floating capacitor the margin at the cold crossing fell below 55 deg in the mismatch
samples, and the larger MOS devices took the core-alone corner at fast_hot close to 900 kHz. We
kept 10,000 um2 per side (w=5000u l=2u, two pieces of 125 fingers), the floating 15 pF and
90 ohm, with Cf back at 30 pF (four units of 70.7 um). The standby current with this shunt is
the same as before the change (4.818 uA at fast_hot against 4.81 uA, scratch run of the
15,000 um2 candidate), because the gates see only the input level.

The drawn design, run on the extracted core at commit 1daa7b2 with `signoff sim
signoff/kinrx.toml noise loop_tia loop_cm baseband --corner typ,slow_cold,slow_hot,fast_hot`,
the attenuator and bias as schematics (core-alone corner from `signoff run signoff/core.toml`):

| Corner | NF (dB) | TIA margin (deg) | CM margin (deg) | Fixture corner (kHz) | Core-alone corner (kHz) |
|---|---|---|---|---|---|
| typ | 16.21 | 65.5 | 77.3 | 642 to 685 | 688 |
| slow_cold | 16.26 | 62.2 | 77.0 | 522 to 551 | 567 |
| slow_hot | 17.63 | 61.3 | 79.5 | 531 to 563 | 562 |
| fast_hot | 16.56 | 66.4 | 76.9 | 799 to 854 | 886 |

The core-alone corner at fast_hot, 886 kHz, is now the figure nearest a limit of the filter rows.

- **The model's input-network fit missed at slow_hot after the change.** The model bench fits a
  seven-element network to the TIA's input impedance from 20 kHz to 13 MHz, starting from the
  typical fit and eleven scattered copies of it, and fails when the network misses by more than
  10%. With the shunt the impedance has a different shape, and the fit from the old start ended
  at 10.3% at slow_hot (`signoff sim signoff/kinrx.toml model --corner slow_hot` at 6f23f06),
  while 40 starts found 2.7%. The start is now the typical fit of the new circuit, and the fit
  then lands at 2.1, 0.8, 2.7 and 2.0% at typ, slow_cold, slow_hot and fast_hot from the same
  block benches.

The clean CI run of acc5861 (the bias generator drawn too) reads the noise figure at 16.20,
16.28, 17.67 and 16.53 dB, the TIA margin at 61.3 deg or more, the fixture's corner at 522 to
854 kHz, the core-alone corner at 562 to 886 kHz and the start-up time at 2.82 to 5.76 us, against
1.52 to 2.24 us before the shunt. The switch DC current over the 6 mismatch samples at typ
(row switch_dc_mismatch) rose from 0.27 to 0.76 uA at worst, against its 1.0 uA limit.

Two review findings were rerun on the built design (extracted core and bias of commit c9aeb1e),
outside CI:

- **Switch DC current under mismatch at fast_hot.** `signoff sim signoff/kinrx.toml supply
  --corner fast_hot --samples 6` reads 0.12 to 0.90 uA, against 0.19 to 0.34 uA before the
  change and 0.28 to 1.30 uA with the gates on VDD (seeds 1 to 6 in every run). The row
  switch_dc_mismatch runs at typ in CI. The gates no longer leak, so the rest is either a DC path
  that we have not found or the common mode at the inputs, which now carries about 100 pF a side,
  still settling in the bench's window. A longer transient of the worst sample was not run.
  It is the mismatch figure nearest its limit at the fast corner.
- **Supply ripple.** The review's scratch fixture (1 V of AC on VDD, typ, 12 mismatch samples)
  reads -60.7 dB at worst at the I output at 100 kHz, differential, and -18.6 dB of common mode
  at 1 MHz, against -64.8 dB and -19.1 dB before the change and -46.9 dB with the gates on VDD.

- **The 10 MHz tone has not settled in 300 ns.** Each input node holds a large capacitance
  behind 90 ohm, and it is charged from the series branch only during its own quarter of the LO period,
  so the 10 MHz response settles over a few hundred nanoseconds. The conversion bench's fit over
  the last two IF periods of its 300 ns run reads the I/Q phase at 90.81 deg and the I/Q gain
  difference at 0.124 dB at typ, against 90.00 deg and 0.008 dB before. The same deck run to
  900 ns in a scratch copy (extracted core of attempt 1, 4d30512, typ) gives:

  | Fit window (ns) | Gain I / Q (dB) | I/Q phase (deg) | I/Q gain difference (dB) |
  |---|---|---|---|
  | 100 to 300 | 19.810 / 19.686 | 90.81 | 0.124 |
  | 300 to 500 | 19.733 / 19.740 | 89.99 | 0.008 |
  | 500 to 700 | 19.734 / 19.740 | 90.00 | 0.006 |
  | 700 to 900 | 19.734 / 19.740 | 90.00 | 0.006 |

  The built design (attempt 2, extracted core of c9aeb1e, the same scratch deck) gives:

  | Corner | Fit window (ns) | Gain I / Q (dB) | I/Q phase (deg) | I/Q gain difference (dB) |
  |---|---|---|---|---|
  | typ | 100 to 300 | 19.606 / 19.529 | 90.37 | 0.076 |
  | typ | 300 to 500 | 19.555 / 19.562 | 90.00 | 0.007 |
  | typ | 700 to 900 | 19.557 / 19.562 | 90.00 | 0.005 |
  | slow_hot | 100 to 300 | 19.206 / 19.051 | 88.90 | 0.155 |
  | slow_hot | 300 to 500 | 19.083 / 19.083 | 90.02 | 0.000 |
  | slow_hot | 700 to 900 | 19.086 / 19.083 | 90.01 | 0.003 |

  The two channels are symmetric once settled, and the mean of the two 300 ns gains is within
  0.05 dB of the settled gain. The specification's 300 ns transient stays the method, so the
  rows read the unsettled figures, which sit well inside their limits.

## Crossings run

`make crossings` runs each block's bench at the crossings of the specification's ranges from
`bench/crossings.toml`, on the schematic without wire loads (attenuator in the core, input shunt
of attempt 2 of the noise margin). The run of commit c9aeb1e ended in SIGNOFF PASS, with every
row met at every crossing.

| Crossing | Gain (dB) | Step (dB) | Corner (kHz) | pm_tia (deg) | pm_cm (deg) | NF (dB) | Switch DC (uA) | iref (uA) |
|---|---|---|---|---|---|---|---|---|
| ff, 1.08 V, 85 C | 19.92 to 20.03 | 11.19 to 11.24 | 642 to 684 | 66.1 | 81.5 | 16.56 | 0.018 | 11.87 |
| ss, 1.08 V, -40 C, bcs | 18.94 | 11.68 | 781 to 835 | 59.6 | 74.6 | 15.12 | 0.023 | 8.79 |
| ss, 1.08 V, 85 C, bcs | 19.16 to 19.24 | 11.54 to 11.55 | 806 to 864 | 59.1 | 77.8 | 16.74 | 0.055 | 13.48 |
| ff, 1.32 V, -40 C, wcs | 20.01 | 10.61 to 10.63 | 534 to 563 | 75.3 | 82.6 | 14.95 | 0.082 | 7.32 |
| ff, 1.32 V, -40 C, bcs | 19.71 to 19.72 | 11.70 | 800 to 854 | 71.0 | 77.8 | 14.44 | 0.096 | 9.45 |
| ff, 1.32 V, 85 C, wcs | 20.17 to 20.27 | 10.64 to 10.70 | 530 to 560 | 72.1 | 84.5 | 16.69 | 0.089 | 11.14 |

The gain is the ranges bench's, by the specification's method, and pm_tia is the worst loop
state (the LO stopped). The TIA margin is lowest at ss, 1.08 V, 85 C with bcs passives, where
12 mismatch samples (row pm_tia_mismatch) gave 58.2 deg at worst, against 58.0 deg before the
shunt. The channel corner is highest there too, at 864 kHz. These are schematic figures, while
the README's figures at the locked corners come from the extracted core.

## Mismatch run

`make mismatch` (`bench/mismatch.toml`, schematic without wire loads, commit 48741cf, fixed seeds
1 to N):

- I/Q balance bench, 200 samples at each locked corner, mean +/- 3 sigma of the I-minus-Q
  transimpedance phase at 10 MHz: -1.81 to 1.84 deg at typ, -2.23 to 2.27 deg at slow_cold,
  -1.43 to 1.45 deg at slow_hot, -1.49 to 1.53 deg at fast_hot. The row holds (within +/-3 deg).
- Conversion transient at typ, 30 samples asked: 28 measured, with the I/Q phase at mean
  89.99 deg, sigma 0.53 deg, 88.81 to 90.78 deg, and the I/Q gain difference at most 0.051 dB.
  Samples 11 and 16 passed ngspice's 30-minute limit while the machine ran two other sign-off
  runs, so the rows iq_phase_mismatch and iq_gain_mismatch of that run read "not measured" and
  the run ended in SIGNOFF FAIL. The 3 sigma of the conversion phase, 1.6 deg, is inside the
  2 deg aim.

## Behavioural model

The model (`model/kinrx.va`) follows the receiver's signal path. The antenna port is the
transformer's primary below 100 kHz and, at the LO, a series R, L and C that gives the
transistors' impedance in each range and with EN low. The port voltage reaches the mixer through a
first-order high-pass, the transformer's coupling, so a static LO passes almost nothing. Each
LO pair, over the supply, gives a three-level wave. The port voltage times that wave, over the
wave's own IF share, drives a Norton current gm into the IF node. The mixer's own output resistance and capacitance at
baseband sit across that node, and so does a seven-element network that stands for the TIA's input
impedance. The current into that network is the current into the virtual grounds, and the TIA
turns it into the output through its transimpedance, a second-order low-pass with a second set of
values for RATE high. The output stage limits the current that it drives into its load, and the
output is that current back through the load. Added noise, white and 1/f, is referred to half the
source EMF in each range. After EN rises a ramp of `t_start` holds the outputs, the port and the
gain in their EN-low state, and each LO pin carries `c_lo` to VSS.

The model bench (`signoff sim signoff/kinrx.toml model --corner C`) fits every parameter at the
corner from block benches and writes the card `kinrx_fit.mod`. The fitted cards of the locked
corners are kept in `model/cards/` and regenerated by `make cards`.

| Parameters | Block bench |
|---|---|
| `zt`, `f_tia`, `q_tia` | TIA bench (`bench/model/tia.sp`): the extracted core in the receiver with every LO phase low, so every switch is off, and a unit differential current into the I virtual grounds in .ac. A second-order low-pass is fitted in magnitude and phase from 10 kHz to twice the 3 dB corner, and `zt` is set so that the model meets the measured transimpedance at 100 kHz, where the specification reads it. |
| `zt_fast`, `f_tia_fast`, `q_tia_fast` | The same .ac with RATE high, so the decode's CF_ON is low |
| `zin_r1` to `zin_r4` | The TIA bench's input impedance at the virtual grounds, with the admittance of the mixer alone (`bench/model/mixer_off.sp`, every switch off) taken out, fitted from 20 kHz to 13 MHz with the 10 MHz point weighted five times |
| `gm`, `r_mix`, `c_mix` of each range | Mixer bench (`bench/model/mixer.sp`): the 100 ohm antenna source, the transformer, the attenuator driven by the control cells, the schematic mixer with the LO running and the extracted core's wiring between the mixer's nets, and the fitted network at both IF ports, held at the virtual grounds' level. Two 300 ns runs per range with a -50 dBm tone 10 MHz above the LO, the second with 600 ohm across the network, give the mixer's Norton current per volt at the port and its output admittance at 10 MHz. |
| `r_ant_*`, `x_ant_*` | The mixer bench's port voltage against the source EMF at the tone, in each range, and for EN low the static mixer bench (`bench/model/mixer_off.sp`) in .ac at 2.45 GHz with every switch off, each with the model's primary branch taken out |
| `c_lo` | The mixer bench in the high range: the current into LO_0 through its 50 ohm source over the pin voltage, at the LO's fundamental |
| `mixing` | No bench: the IF share of the model's own LO wave, the benches' 20 ps edges through 50 ohm into `c_lo` |
| `tau_xfmr` | The static mixer bench with LO_0 held high: the current from the I ports into the virtual grounds' level over the port voltage at 100 kHz, against the model's IF current for the same port voltage |
| `t_start` | Start-up bench (`bench/model/enable.sp`): the receiver with the LO low and EN rising 0.5 us after the supply, until every output stays within 10 mV of its final value |
| `swing` | The TIA bench's DC transfer, as a tanh that compresses a sine by 1 dB where the transfer does |
| `load_tau` | The TIA bench's compression at 250 kHz and at 1 MHz, ten levels each, driven through the mixer's two series resistors (kit rppd, 655 ohm each): the time constant whose 1 dB outputs, the tanh's over abs(1 + j w tau), fit both tones |
| `vcm`, `idd` | The TIA bench's operating point |
| noise | The noise fixture (`bench/model/noise.sp`) in both ranges, referred through the model's gain at DC and the TIA's response |

The bench then runs its one transistor transient, the receiver in the conversion stimulus, beside
the block benches, two ngspice runs at a time, and compares the model with it by the specification's
method. For the model the current into the virtual grounds is its internal node `gi` (in mA), and
its transimpedance is the output over that node in .ac. It also sweeps the model alone in the low
range with tones 250 kHz and 1 MHz above the LO, and reports the lower P1dB. It prints the model's
start-up beside the transistors', the corner of the TIA in both rates, and the group delay from
the IF current to the output over 100 kHz to 1 MHz and 1 to 3 MHz, the transistors' from the TIA
bench's transimpedance and input impedance with the fitted mixer across them.

The cards in `model/cards/` come from `make cards` at commit e2f56c1 (typ, slow_hot) and 77643e1
(slow_cold, fast_hot, whose model and benches are those of e2f56c1), two corners at a time with
one ngspice run each (`MODEL_WORKERS=1 make cards CARD_CORNERS="typ slow_hot"`), on 8 cores
shared with other runs. The table's slow_cold and fast_hot rows are from the same runs at
e2f56c1, whose cards carried a dirty tree's name. The transistors are the extracted core with the
2 Mbps section, and the bias, attenuator and control as schematics. The gains are by the
specification's method, worst of I and Q; the in-channel gains and the P1dB are the model's, in
the low range for the P1dB. The start-up is from EN rising, on transistors and on the model.

| Corner | Transistors, I / Q (dB) | Mixer bench (dB) | Model, I / Q (dB) | gain_error_db | In-channel at 300 kHz, high / low (dB) | P1dB at 250 kHz / 1 MHz (dBm) | Start-up, transistors / model (us) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| typ | 19.61 / 19.53 | 19.05 | 19.05 / 19.13 | 0.553 | 19.70 / 8.13 | -3.80 / -1.38 | 1.843 / 1.832 | 715 |
| slow_cold | 18.58 / 18.57 | 17.94 | 17.94 / 18.01 | 0.643 | 18.93 / 8.44 | -6.93 / -3.17 | 1.700 / 1.690 | 740 |
| slow_hot | 19.21 / 19.04 | 18.58 | 18.59 / 18.61 | 0.617 | 18.59 / 8.00 | -3.83 / -1.79 | 2.312 / 2.298 | 679 |
| fast_hot | 19.60 / 19.58 | 19.10 | 19.11 / 19.18 | 0.491 | 19.92 / 7.72 | -1.66 / -1.01 | 1.939 / 1.928 | 739 |

CPU is the sum of each bench's ngspice runs. The four corners took 47.9 CPU-minutes, against
53 to 70 in the CI runs of the old bench on this machine (README), with other projects' runs
beside them here.

- **The running mixer's output admittance is mostly capacitive at the offset.** At typ the mixer
  bench gives 0.71 mS with 8.8 pF in the high range (0.73 mS and 7.6 pF in the low range), against
  1.7 pF for the mixer with every switch off. The rest comes from the tank, which the two sidebands
  of a 10 MHz IF see on either side of its resonance. The model carries it as a capacitor into the
  channel, where it hardly matters.
- **The six-element network missed at slow_hot.** Without r4, the fit missed the slow, hot
  corner's input impedance by 10.9% (3.6% at the offset), where the loop crosses over lower and
  the impedance peaks near 950 ohm at 4 MHz, and the bench stopped there (`make cards` at commit
  c7ff5f8). With c1's series resistance the worst miss is 2.0% at slow_hot (0.1% at the offset)
  and 0.7% at typ.
- **The division gives the channel corner of the running receiver.** With the TIA's own pole
  (813 kHz at typ) and the division, the model's corner at typ is 646 kHz in the high range and
  641 kHz in the low range, against 646 to 649 kHz and 631 to 637 kHz for the running receiver in
  the design review's in-channel run, and 683 and 643 kHz in the baseband fixture. At slow_hot it
  is 527 and 525 kHz (running receiver 512 to 523 and 512 to 513 kHz), at fast_hot 810 and
  802 kHz (827 to 831 and 807 to 811 kHz). The division costs 3.3 to 3.6 dB from DC to the 10 MHz
  offset.
- **The mixer bench reads 0.55 to 0.81 dB below the transistors.** The model reproduces the bench
  within 0.04 dB, so its gain error is the bench's. Scratch runs at typ with the six-element
  network (bench 17.10 dB against 17.66 dB) split the difference. With the drawn mixer's devices,
  read from the extracted netlist in place of the schematic mixer, the bench gave 17.36 dB, so
  0.26 dB is the drawn switches' junctions. On the schematic core the same method gave 18.34 dB
  against 18.59 dB for the schematic receiver (`signoff sim signoff/kinrx.toml conversion --corner
  typ --schematic`), so about 0.3 dB belongs to the fixture, which stands for the TIA only up to
  about 20 MHz and not at the LO's harmonics. Adding r4, which changes the network above 20 MHz,
  moved the bench by -0.1 dB at typ, so the harmonics do matter. The bench keeps the schematic
  mixer, as the model's block list has it.
- **The output stage compresses earlier at 1 MHz.** With a clean sine current into the virtual
  grounds the TIA compresses by 1 dB at 0.76 V of differential output at 250 kHz and 0.60 V at
  1 MHz (typ), because Cf's current adds to the resistive one. One time constant, 120 ns, fits
  both. The transistors in the receiver compress earlier, at about 0.69 V at 250 kHz (the
  compression run below) and 0.51 V at 1 MHz (design review, 2.5 us run), so the model's P1dB is
  optimistic, together with its in-channel gain, which is 0.9 dB low at 250 kHz: -3.08 dBm against
  -4.6 dBm at 250 kHz and -0.34 dBm against about -2.5 dBm at 1 MHz at typ. The difference is not
  in the mixer: the mixer bench's low range is flat within 0.02 dB from -50 to -4 dBm (scratch run
  at typ).
- **The first current limit read the LO's ripple.** The model's ideal mixer leaves LO-rate ripple
  on the TIA output, and its slope, taken at full bandwidth, loaded the limit and brought the
  250 kHz P1dB to -5.40 dBm. The slopes in the load current now stop at 20 MHz, which gave
  -3.41 dBm with the same card (six-element network) and the small-signal response unchanged.
- **A tanh matched at the DC transfer's 1 dB point was too soft.** The TIA output clips near
  0.61 V differential, harder than a tanh. A tanh with the same static 1 dB point had a 1.23 V
  limit and compressed a sine 0.38 dB later than the measured transfer does. The limit matches the
  1 dB point of a sine through the measured DC transfer (1.18 V at typ).
- **Gain from static blocks was 3.7 dB high.** The first fit took the leg current at 2.45 GHz with
  the I switches held on, times sqrt(2)/pi, times the transimpedance at DC, and predicted 21.4 dB
  at typ against 17.66 dB. The leg nodes carry 0.38 V of RF per volt at the port in the transient
  against 0.09 V with the switch held, and at the 10 MHz offset the TIA inputs present 628 ohm
  differential (90 ohm at 100 kHz). The mixer bench therefore runs the LO, and the model divides
  the IF current between the mixer and the TIA input.
- **The model's decks need the corner's header** for `vdd` and the temperature.
- **The antenna port had no DC path.** A floating 100 ohm source gave a singular matrix. The
  transistor receiver has the primary's 3.2 ohm between ANT_P and ANT_N and nothing to ground
  (its operating point solves by gmin stepping with both pins at 0 V). The model's port is now
  3.2 ohm below 100 kHz and 100 ohm at the LO, with 1 Gohm from each pin to VSS.
- **The model missed the transistors outside the fitted state.** A check at typ against the
  transistors in static states found the outputs inverted, the low-range noise 13 dB low, the
  outputs driven to 0 V with EN low (the transistors float at 0.17 V through about 60 kohm),
  1.42 kohm of differential output impedance at 10 MHz modelled as 200 ohm, and the full supply
  current drawn at VDD = 0. The model now inverts, fits its low-range noise from the low-range
  fixture, floats its outputs through 60 kohm with EN low, has 295 ohm at each output, and draws
  nothing below 0.7 V of supply. The antenna was then 100 ohm at the LO in every state, and a
  static LO phase passed baseband signals from the antenna. The port now follows the range and
  EN, and the transformer's high-pass stands before the mixer (see below). For .noise, hold every
  LO phase low and add the source's own 2 G^2 kT Rs by hand, because the model's added noise
  leaves the source out.
- **The first planted fault for the model was not caught.** It typed the attenuator switch's
  source on its own drain, meant to open the shunt branch. With ATT_ON high the 320 um channel then
  sits between attp and the gate driver, about 0.6 pF, and still shunts RF_P through 73 ohm, so the
  low range lost 10 dB anyway and the model's P1dB moved only from -0.04 to -1.05 dBm (CI run of
  commit 47db4fd). The planted fault types the switch's gate on VSS, so the switch never closes.
  The mixer bench then gives the low range the high range's Norton current, and the model's P1dB
  falls to -14.80 dBm at typ (`signoff sim signoff/kinrx.toml model --corner typ` on a copy of
  commit b5202b8 with the patch applied, 5.6 minutes), and to -14.66 dBm with the final bench (a
  copy of commit c5f7e3c with the model's defaults at the typ card, 4.9 minutes).

- **The antenna follows the range and EN.** On transistors at typ (extracted core with the
  bias, attenuator and control as schematics, 120 ns runs with the LO running and a -50 dBm tone
  10 MHz above it, on the model bench's header and cells of c65b598) the port is 66.8 + 20.0j ohm
  in the high range (S11 -12.7 dB), 16.1 + 11.1j ohm in the low range (-2.8 dB) and 65.0 + 14.3j
  ohm with EN low in either range (-12.8 dB). With the LO low and EN low an .ac gives 69.4 + 6.3j
  ohm (-14.7 dB). The mixer bench gives 66.0 + 15.1j and 16.1 + 11.1j ohm, and the static bench
  68.1 + 5.1j ohm (`make cards` at e2f56c1). The
  model's EN-low port takes the static figure, because its .ac sees a static LO. With the LO
  running and EN low it is therefore 1.5 dB off in S11.
- **The mixer's current is per volt at the port.** Once the port carries the transistors'
  impedance, a Norton current per half EMF would count the mismatch twice, so the mixer bench now
  fits the port voltage itself and the model's port sets the rest.
- **A static LO passed the antenna's baseband at full gain.** With LO_0 held high the transistors
  pass 2.25e-4 of the EMF at 100 kHz to BBI, through the transformer's mutual inductance into the
  3.2 ohm primary. The model multiplied the port voltage by the held LO and gave the conversion
  gain. The port now reaches the mixer through a first-order high-pass, fitted from the static
  bench with LO_0 held (0.42 ns at typ, a corner of 380 MHz). At the LO it loses 0.1 dB, which gm
  makes up.
- **A tanh law for the switches missed the slow, hot corner.** Each switch was made to conduct
  tanh(V / k), with k fitted from a fifth mixer run in the high range with the LO 0.2 V below the
  supply. At typ the mixer bench keeps 0.44 dB less gain with a 1.0 V LO, for a knee of 0.61 V.
  The law also widens the model's LO pulses, which first put the model 0.46 dB above the mixer
  bench at the offset (19.50 against 19.05 dB), until `mixing` took the IF share of the model's
  own wave. At slow_hot, however, 0.88 V of LO keeps only 0.49 of the gain, less than even a
  linear law's 0.81, because the switches barely reach threshold there, and no knee exists, so
  the bench stopped (`make cards` at 38f0c4c). The law is back to the supply's scale, the fifth
  mixer run is gone, and the LO amplitude test stands as an expected failure. A law with a
  threshold needs a second reduced LO, and so a sixth mixer run.
- **The first start-up gate read 4% early.** The outputs blend the running and the EN-low state
  through 295 ohm and 60 kohm, so they came within 10 mV of their final value while the gate was a
  third open. The gate is now a step at 99.5% of the ramp, 0.1% wide, and the model starts within
  1% of `t_start`.
- **Start-up from EN low.** The start-up bench of the model gives 1.84 us at typ on the circuit
  with the 2 Mbps section (1.37 us before it), against 4.27 us for the start-up bench's case with
  the outputs held at VDD until EN and the reference within 5% (design review DR-7). The model
  carries the start from EN low, its normal use. The held case is not modelled.
- **One pole missed the TIA's group delay.** With one pole from the 3 dB corner the model's
  transimpedance had 134 ns of group delay from 100 kHz to 1 MHz against 184 ns on the TIA bench
  at typ. Two real poles gave 185 ns but missed the 2 Mbps response by 27%, which peaks. A
  second-order low-pass fits both: 1.54 MHz with Q 0.447 in the 1 Mbps mode and 1.79 MHz with Q
  0.785 with RATE high. From the IF current to the output, with the division, the model has
  204 ns from 100 kHz to 1 MHz against 202 ns for the TIA bench's transimpedance and input
  impedance, and 63 ns against 78 ns from 1 to 3 MHz (high range, typ). With RATE high the TIA
  alone has 141 ns against 141 ns from 100 kHz to 2 MHz. No receiver transient checks it.
- **The LO load doubled the model's level sweep.** 50 ohm into 115 fF is a 5.7 ps time constant
  on every LO edge, which the 10 ps steps must follow, so the sweep took 339 s against 168 s at
  typ. The sweep now runs six levels, and the 1 MHz tone one period after the settling
  microsecond.

## Control logic

The decode is `rtl/kinrx_ctrl.sv`. It gives BIAS_EN = EN, BIAS_ENB = not EN, ATT_ON = EN and
not RANGE, and CF_ON = EN and not RATE. RATE high selects the 2 Mbps channel. CF_ON drives the
NMOS switches that keep the switched part of each TIA's Cf in circuit, so it is high in the 1 Mbps
mode and low in the 2 Mbps mode and with EN low. RATE reaches CF_ON alone, and RANGE reaches
ATT_ON alone.

The logic bench synthesises the decode with the OpenROAD flow's own synthesis step and runs one
self-checking testbench on the RTL and on the gate netlist with the kit's cell models. It has a
reset part, with EN low from power-up and RANGE and RATE unknown and then floating, and a part
with unknown or floating inputs while EN is high. It then applies all eight input states with all
56 transitions between them, and from every state changes each pair of inputs one after the other
in both orders (1,159 checks a netlist). A change of RATE alone must leave ATT_ON without a single
event, and a change of RANGE alone must do the same for CF_ON, so a glitch fails as well as a wrong
level. The flow bench runs the stock flow with the slow and fast libraries, times every output at
both corners from the routed database, runs the flow's KLayout deck and the testbench on the
routed netlist, and fails if `circuit/ctrl.sp` differs from that netlist.

With RATE and CF_ON the routed decode holds ten cells (85.3 um2): three input buffers, inv_1, two
nor2b_2 and four output buffers, of which ATT_ON and CF_ON get a buf_2. The worst slack is
0.584 ns at the slow corner and 0.386 ns at the fast corner, both on the hold of BIAS_EN, with no
violation (`signoff sim signoff/kinrx.toml flow`). The flow met its rows at its first run with the
new pins.

- **The stock power grid did not fit a small core.** On a 45 um core pdngen stopped with
  PDN-0185, because the platform's TopMetal1 stripes need more width. The die is 100 um with a
  65 um core.
- **Density rules fail on a lone block.** The flow's KLayout deck gave 15 density markers on the
  routed decode, and 13 with the flow's fill, which reached only the top metals. Density is judged
  on the chip after its fill, so the flow bench runs the deck with `densityRules=false`.
- **Without port buffers the flow joined EN to BIAS_EN.** With `DONT_BUFFER_PORTS = 1` placement
  removed the synthesised buffer and left `assign BIAS_EN = EN`, which a SPICE subcircuit cannot
  hold and which would let the SoC's line drive the bias block. Port buffering stays on.
- **The hand-drawn decode overloaded its NOR.** The attenuator switch presents up to 524 fF (ff,
  1.32 V), against the 0.3 pF limit of `sg13g2_nor2b_1`. With the blocks' loads in the SDC, the
  flow drives ATT_ON from a `buf_2`, and `circuit/ctrl.sp` is generated from the routed netlist
  (`make ctrl`). The start-up bench at typ gives the same 10.04 uA with the new cells.
- **OpenSTA crashed counting fanout violations.** `sta::max_fanout_violation_count` segfaults
  unless a fanout check has run first, so `flow/timing.tcl` calls `sta::max_fanout_check_slack`
  before it.
- **Icarus limits.** Array parameters are not supported, so the expected outputs are a function,
  and the kit's cell models need `sg13g2_udp.v`.
- **CF_ON is timed against a budget.** The SDC gives CF_ON the attenuator's 0.55 pF. The drawn
  switches and their wiring load it with 0.325 to 0.336 pF from slow_cold to fast_hot (section
  "2 Mbps mode"), so the budget holds.

## Supply current with EN low

- **The transient read the standby current 60% high.** Every LO edge pulls a spike of about
  30 uA through VDD, and at reltol=1e-4 its charge error read as 0.13 uA of extra current at typ
  (0.339 uA against 0.208 uA from the operating point with the LO stopped). The spikes average to
  zero, so the standby bench takes the operating point with the LO stopped.
- **The operating point with EN low failed at slow_cold** once `circuit/ctrl.sp` held the flow's
  cells: gmin and source stepping both ended in NaN, with any tolerance or nodeset tried, while the
  hand-drawn decode converged. The bench now solves with EN high and sweeps EN down to 0 V, each
  point starting from the last (`signoff sim signoff/kinrx.toml standby`: 0.209, 0.0015, 0.679 and
  4.81 uA at typ, slow_cold, slow_hot and fast_hot, extracted core).
- **4.8 uA at fast_hot.** With EN low the gates of the TIA's PMOS mirrors (CMC and IB_TIA) were
  held only by diodes that carry NMOS off leakage, and the 12:1 and 9:1 mirror ratios multiplied it.
  The second-stage sources took 69% of the current.
- **Pull-ups on the mirror gates.** Each TIA's IBIAS, each CMFB's IBIAS and each CMFB's output
  (CMC) now has a PMOS pull-up (1/0.5 um) in the core, gated by BIAS_EN, so the decode holds every
  mirror off with EN low. Each leaks 0.31 nA at fast_hot with the receiver on, by the review's run
  before the change. On the extracted core the standby bench gives 0.031, 0.0007, 0.087 and
  0.687 uA at typ, slow_cold, slow_hot and fast_hot (`signoff sim signoff/kinrx.toml standby` at
  688fd81), and a hand-edited extraction gave 0.684 uA at ff, 1.32 V, 85 C with wcs passives. Split by supply at fast_hot (scratch copy of the bench with a meter in each block's
  VDD): 0.349 uA in the core, 0.272 uA in the bias generator and 0.067 uA in the decode. The project
  row `standby_current` is now 1 uA.

## Compression run

`make compression` (`kinrx/compression.py`) runs the model bench at typ through signoff, then the
receiver on transistors (extracted core) in the low range at typ with a tone 250 kHz above the LO,
5 us long, at a small-signal level, at -10 dBm and at the model's P1dB, and the model at the same
levels. The run below is of commit d393ce1, whose decode was still drawn by hand (it is static in
this run). Its model step failed on a missing header and was rerun by hand with the same card;
the fix is in kinrx/compression.py.

| Input (dBm) | Transistors, gain (dB) | Model, gain (dB) | Transistors, compression (dB) | Model, compression (dB) |
|---|---|---|---|---|
| -30 | 9.36 | 5.79 | 0 | 0 |
| -10 | 9.35 | 5.67 | -0.01 | -0.12 |
| -6 | 9.10 | 5.51 | -0.26 | -0.28 |
| -3 | 7.54 | 5.24 (interpolated) | -1.83 | -0.54 |
| -0.04 (model's P1dB) | 5.17 | 4.79 | -4.20 | -1.00 |

The rows at -6 and -3 dBm were run afterwards on the same header and cells to bracket the
transistors' P1dB; the model's gain at -3 dBm is interpolated from its sweep at typ in the CI run
of b30d23a. Interpolated in dB between them, the transistors' P1dB is -4.6 dBm.

- The transistors meet the specification's -10 dBm with 0.01 dB of compression there.
- The model's in-channel gain is 3.57 dB below the transistors'. It carries the gain that the
  specification's method reads at the 10 MHz offset, where the TIA inputs present several hundred
  ohm and part of the IF current stays in the mixer (see the model notes above). For a tone inside
  the channel the TIA inputs are a better virtual ground and the gain is higher.
- The model's P1dB is therefore optimistic: at its -0.04 dBm the transistors are 4.2 dB into
  compression, and their own P1dB is -4.6 dBm, 4.5 dB below the model's. That still meets the
  specification's -10 dBm with 5.4 dB to spare, on transistors.
- The model now divides the IF current between the mixer and the TIA input, fitted from the
  mixer and TIA benches (see the model notes above). At -30 dBm and 250 kHz it gives 8.48 dB,
  0.88 dB below the transistors, and its P1dB is -3.08 dBm, 1.5 dB above the transistors'. At
  1 MHz it gives 3.59 dB against 4.58 dB and a P1dB of -0.34 dBm against about -2.5 dBm on
  transistors (design review, 2.5 us run), and the model bench reports the lower of its two,
  -3.08 dBm (typ card, `make cards` at commit c5f7e3c).

`make compression` now runs both tones and writes `points.txt` (250 kHz) and `points_1mhz.txt`
beside the model's two sweeps. It ran at commit 245eb18 with eight transistor points at once
(`POINTS=250e3:-30,250e3:-10,250e3:-4.6,250e3:-3.08,1e6:-30,1e6:-10,1e6:-2.5,1e6:-0.34
WORKERS=8 make compression`, 46 minutes), the levels chosen to bracket both P1dBs:

| Tone | Input (dBm) | Transistors (dB) | Model (dB) | Transistors, compression (dB) | Model, compression (dB) |
|---|---|---|---|---|---|
| 250 kHz | -30 | 9.362 | 8.477 | 0 | 0 |
| 250 kHz | -10 | 9.351 | 8.255 | -0.011 | -0.222 |
| 250 kHz | -4.60 | 8.545 | 7.771 | -0.817 | -0.706 |
| 250 kHz | -3.08 | 7.593 | 7.496 | -1.769 | -0.981 |
| 1 MHz | -30 | 4.568 | 3.603 | 0 | 0 |
| 1 MHz | -10 | 4.563 | 3.488 | -0.005 | -0.115 |
| 1 MHz | -2.50 | 3.630 | 2.979 | -0.938 | -0.624 |
| 1 MHz | -0.34 | 2.275 | 2.612 | -2.293 | -0.991 |

- Interpolated in dB, the transistors' P1dB is -4.31 dBm at 250 kHz and -2.40 dBm at 1 MHz,
  against the model's -3.08 and -0.35 dBm. The model's P1dB is optimistic by 1.2 and 2.1 dB. At
  the transistors' P1dB the model's gain is within 0.8 dB of theirs at both tones, because it
  starts 0.9 to 1.0 dB lower.
- The TIA bench drove the virtual grounds with a clean sine current, and the mixer bench is flat
  within 0.02 dB up to -4 dBm, so the earlier compression lies in the TIA as the running mixer
  drives it. The cause is the mixer's source resistance (below).
- Both tones meet the specification's -10 dBm on transistors with 0.01 dB of compression, and
  with 5.7 dB of margin on P1dB at 250 kHz.

### After the input shunt

`make compression` was started on c65b598 with
`POINTS=250e3:-30,250e3:-5,250e3:-3.5,1e6:-30,1e6:-3,1e6:-1.5 WORKERS=1`. Each point took 44
minutes beside other runs, and the third failed because the RATE pin was merged into the circuit
files that the run still had to read. The two points that finished are on the extracted core with
the input shunt:

| Tone | Input (dBm) | Transistors (dB) | Compression (dB) |
|---|---|---|---|
| 250 kHz | -30 | 9.363 | 0 |
| 250 kHz | -5 | 8.727 | -0.636 |

With the slope of the run at 245eb18 (0.63 dB per dB from -4.6 to -3.08 dBm) the P1dB at
250 kHz is about -4.4 dBm, against -4.31 dBm before the shunt. The 1 MHz tone was not rerun.

The attempts on the model's compression, low range, typ:

1. **Port, LO law and second-order TIA, clean sine current.** With the antenna's impedance, the
   model's own LO share and the second-order transimpedance the model gives -3.68 dBm at 250 kHz
   and -0.35 dBm at 1 MHz (the model bench's fit of the block benches at typ on the merged
   circuit, working tree of 1a8058c before the compression runs changed). Against -4.31 and
   -2.40 dBm that is 0.63 and 2.05 dB optimistic. The TIA bench's 1 dB outputs were 0.772 V at
   250 kHz and 0.563 V at 1 MHz, against about 0.69 and 0.51 V in the receiver.
2. **Compression runs through the mixer's series resistors.** Near its limit the TIA's input
   impedance rises, and a source of 1.3 kohm, which is what the mixer's two series resistors
   present, then delivers less current than the clean source forces in. The TIA bench's
   compression runs now drive the virtual grounds through two kit rppd resistors of the mixer's
   size. Their 1 dB outputs are 0.706 V at 250 kHz and 0.498 V at 1 MHz, as in the receiver, and
   `load_tau` rises from 138 to 179 ns. The model gives -3.80 and -1.38 dBm (`make cards` at
   e2f56c1, typ), 0.51 and 1.02 dB above the transistors' figures at 245eb18 and about 0.6 dB
   above today's estimate at 250 kHz. This is the best figure. The rest is the model's in-channel
   gain, 1.0 dB below the transistors' at 250 kHz (8.37 against 9.36 dB at -30 dBm) and 1.3 dB
   at 1 MHz (3.26 against 4.57 dB at 245eb18).

The item stays open until the transistors' P1dB at both tones is measured on the circuit with
the 2 Mbps section.
## CI time

A clean `.ci/run` of 850d47a took 88 minutes on 8 cores (466 CPU-minutes), against an aim of 30.
Most of it was transients that solved more than they measured:

- The noise bench ran its 300 ns conversion transient on a deck that also held the fixture's
  second core, which the transient solved at every step for nothing. The bench is now a command
  bench with two decks run side by side: the fixture with its .noise and the .ac of the switch
  resistance, and the conversion deck itself for the gain. At slow_hot it took 121 s on a loaded
  machine, against 26 to 28 minutes a corner before.
- The model bench ran the ranges bench's two transients and the conversion transient at every
  corner. It now fits from block benches and runs one transistor transient of its own (see
  "Behavioural model").
- The receiver transients ran at reltol 1e-4. At 1e-3 the conversion transient at typ took 113 s
  alone on the machine against 225 s, and the trap method 166 s. A tstep of 20 ps instead of
  10 ps ran slower than either, so it was dropped.
- The core's configuration (DRC, LVS and extraction on one thread) now runs beside the
  receiver's configuration instead of after it.

The tolerance is kept only where it moves every figure of a bench by less than a tenth of that
figure's margin. Each pair below is the same bench at the same corner and netlist (extracted core
of 850d47a) at reltol 1e-4 and 1e-3, by `signoff sim signoff/kinrx.toml BENCH --corner C`
(conversion run by hand from the same deck). The benches that carry no transient of the receiver
(loops, baseband, iq_match, standby) and the start-up bench, which took 72 s at slow_cold, keep
1e-4.

| Bench, corner | Figure | reltol 1e-4 | reltol 1e-3 | Change | Margin at the worst corner | Tenth |
|---|---|---|---|---|---|---|
| conversion, typ | gain_high_db, I / Q | 17.657 / 17.666 | 17.642 / 17.650 | -0.016 | 4.34 dB (slow_hot, to 12) | 0.43 |
| conversion, typ | iq_phase_deg | 89.999 | 89.998 | -0.001 | 4.94 deg | 0.49 |
| conversion, typ | iq_gain_db | 0.0082 | 0.0083 | +0.0000 | 0.96 dB (6 samples) | 0.096 |
| ranges, typ | range_step_db | 11.286 to 11.289 | 11.275 to 11.277 | -0.011 | 1.36 dB (slow_hot, to 9) | 0.136 |
| noise, slow_hot | nf_db | 19.432 | 19.446 | +0.014 | 0.55 dB (slow_hot, to 20) | 0.055 |
| supply, typ | switch_dc_ua | 0.100 | 0.093 | -0.007 | 0.72 uA (6 samples) | 0.072 |
| supply, typ | idd_ma | 0.7294 | 0.7296 | +0.0002 | 0.27 mA (typ) | 0.027 |
| match, typ | s11_db at 2.40 / 2.44 / 2.48 GHz | -11.341 / -12.726 / -13.764 | -11.356 / -12.738 / -13.763 | -0.015 at most | 1.34 dB (2.40 GHz) | 0.134 |

The other corners were not rerun at both tolerances. The largest change against its margin is
the noise figure's, a quarter of the allowance. Against the last CI run at 1e-4 (8906e15, before
the axis pins), the CI run of 3d382f4 moved the switch DC current at slow_cold from 0.039 to
0.069 uA and the I/Q gain difference at slow_hot from 0.008 to 0.018 dB, both inside a tenth of
their margins; the other figures moved by less.

The clean `.ci/run` of 3d382f4 took 18.9 minutes alone on 8 cores (135 CPU-minutes of benches);
the README has the per-bench table.

The model bench's states and timing added the start-up bench and the model's own start-up, and
the LO pins' load slows the model's level sweep by half. To pay for them the sweep lost five of
its eleven levels and a period of the 1 MHz tone, and the TIA bench's compression runs two of
their ten levels. The CPU time of one model bench at typ, summed over its ngspice runs
(`python3 -m kinrx.timing`), beside other projects' runs on the same 8 cores:

| Run | Circuit, model | Runs at once | CPU (s) | Mixer runs (s) | Model's sweep (s) | TIA bench (s) | Receiver transient (s) |
|---|---|---|---|---|---|---|---|
| `make compression`'s model step at c65b598 | before the 2 Mbps section, old model | 2 | 560 | 169 (four) | 168 | 56 | 162 |
| `make cards` at 2cc1b62 | with the 2 Mbps section, with a fifth mixer run | 1 | 704 | 284 (five) | 181 | 50 | 172 |
| `make cards` at e2f56c1 | with the 2 Mbps section, this model | 1 | 706 | 252 (four) | 186 | 64 | 184 |

The same mixer deck took 40 s in the first run and 56 to 71 s in the last, and the receiver
transient 162 and 184 s, so the machine's load accounts for much of the 26% between them. Scaled
by the receiver transient alone the last run is 11% above the first, and its new runs (the
start-up bench and the model's own start-up) are 15 s. Whether the bench holds within 10% of its
earlier CPU time is therefore not shown. The four corners have not been timed in one CI run.

## Receiver in its channel

The specification reads the conversion gain at a 10 MHz offset and the channel corner in a fixture
with the I switches held on. `make inchannel` measures the running receiver inside its channel,
as a record beside those rows. It is outside CI.

- **Bench.** `bench/channel.sp` runs the receiver (extracted core, through signoff, so the
  corner's models and the extracted cells are used) on the stimulus `bench/lib/channel.sp`: the
  LO, loads and supply of the conversion stimulus, and two tones 300 kHz and 1 MHz above the LO,
  each -50 dBm available from the 100 ohm source. Each range is one 4 us run, and the two ranges
  of a corner run at once (`python3 -m kinrx.inchannel`, bench `inchannel` of
  `bench/inchannel.toml`). The configuration has the four locked corners and takes its cells from
  `bench/cells_extracted.toml`, the same file that signoff/kinrx.toml includes.
- **Model.** The bench `inchannel_model` runs `model/kinrx.va` in the same stimulus with the
  committed card of the corner, `model/cards/CORNER.mod`, which must define `.model kinrx_fit
  kinrx`. It fails while that card is missing. No fitted card was run here. A card written by
  hand with the model's defaults gave back its poles, 668 and 627 kHz, within 0.1 kHz.
- **Solver option.** The stimulus runs at `.option method=gear reltol=1e-3`. That option was
  checked on the conversion stimulus, where it moved the gain by 0.016 dB and halved the run time.
  It was not checked on this stimulus.
- **Fit.** Both tones, an offset and a slow decay are fitted at once (`kinrx/tone.py`) to each
  differential output over the last period of the 300 kHz tone, 0.67 to 4 us, which starts 2.7
  time constants of the baseband pole into the run. The gain at each tone is the output amplitude
  over the port amplitude, half the tone's EMF.
- **EMF on a coarse grid.** The outputs and the EMF are written on the 5 ns grid of `option
  interp`, where the two RF tones fall at their aliases, 40.3 and 41.0 MHz, and are fitted there.
  ngspice interpolates linearly between time steps of up to 10 ps, so the EMF reads 0.15% low
  (1.4121 against 1.4142 mV) and the gains read about 0.013 dB high.
- **Corner.** The first-order response G / sqrt(1 + (f / fc)^2) through the two amplitudes gives
  the corner fc and the passband gain G. The range step is G in the high range less G in the low
  range, for each output.

The project rows of `bench/inchannel.toml` hold these figures to the specification's ranges: the
passband gain in the high range, the range step, the corner in each range, and the I/Q phase and
gain difference at both tones in both ranges. The model's figures get the same rows.

`python3 -m kinrx.inchannel table build/signoff/inchannel build/signoff/kinrx` prints the table of
a run, beside the figures of the specification's methods from a run of signoff/kinrx.toml (rows
gain_high, range_step and filter_corner).

### High range at typ

`INCHANNEL_RANGES=high signoff sim bench/inchannel.toml inchannel --corner typ` on commit 73a0877,
extracted core, one run of 25.6 minutes wall time while other runs shared the machine:

| Figure | I | Q |
|---|---|---|
| Gain at 300 kHz (dB) | 20.41 | 20.41 |
| Gain at 1 MHz (dB) | 15.92 | 15.92 |
| Passband gain, first order (dB) | 21.27 | 21.27 |
| Corner, first order (kHz) | 642.5 | 642.7 |
| I/Q phase at 300 kHz / 1 MHz (deg) | 90.01 / 90.00 | |
| I/Q gain difference at 300 kHz / 1 MHz (dB) | 0.002 / 0.000 | |

The gain at 300 kHz agrees with the 20.4 dB of the review run in the Design review of the kinrx
plan (section "Review of the drawn core, the model and the logic", R-9 and R-10), and the passband
gain with its 21.2 dB. The corner is 4 to 7 kHz
below the review's 646 to 649 kHz. The phase between the two tones differs by 11.6 deg more than
a single pole gives, so the response is not exactly first order and the corner depends a little
on how it is read. The specification's method reads 17.66 dB at typ (CI run of 8906e15).

### Four corners

`make inchannel` ran once on the finished layout (axis pins), from commit 6ff2397 with the
in-channel bench of 74551d3 merged, whose decks and measurement are those of main since 50cabb6.
Eight 4 us runs at once took 37 minutes of wall time. Figures are from the extracted core, both
outputs (I and Q), and the first-order passband gain and corner from the two tones. The
specification's figures beside them come from the CI run named in the README.

| Corner | Gain at 300 kHz, high (dB) | Passband gain, high (dB) | Passband gain, low (dB) | Range step (dB) | Corner, high (kHz) | Corner, low (kHz) | I/Q phase (deg) | I/Q gain (dB) |
|---|---|---|---|---|---|---|---|---|
| typ | 20.41 | 21.26 to 21.27 | 10.05 | 11.21 to 11.22 | 642 to 643 | 629 to 630 | 89.99 to 90.01 | at most 0.003 |
| slow_cold | 19.94 to 19.95 | 21.22 to 21.23 | 10.75 | 10.47 to 10.49 | 512 to 514 | 507 | 89.99 to 90.11 | at most 0.008 |
| slow_hot | 19.54 to 19.55 | 20.83 to 20.84 | 10.38 | 10.45 to 10.46 | 510 to 512 | 506 | 89.98 to 90.05 | at most 0.008 |
| fast_hot | 20.41 | 20.94 | 9.24 | 11.70 | 826 | 806 to 807 | 89.99 to 90.00 | at most 0.003 |

The model, run in the same stimulus with each corner's committed card (`signoff sim
bench/inchannel.toml inchannel_model --corner C` at commit 245eb18, about 20 s a corner), reads:

| Corner | Passband gain, high (dB) | Passband gain, low (dB) | Range step (dB) | Corner, high (kHz) | Corner, low (kHz) | Passband gain, high, model less transistors (dB) |
|---|---|---|---|---|---|---|
| typ | 20.60 | 9.15 | 11.45 | 627 | 622 | -0.67 |
| slow_cold | 20.39 | 9.78 | 10.62 | 507 | 505 | -0.84 |
| slow_hot | 20.00 | 9.44 | 10.56 | 499 | 496 | -0.84 |
| fast_hot | 20.44 | 8.48 | 11.96 | 796 | 788 | -0.50 |

The model's in-channel gain sits 0.5 to 1.0 dB below the transistors' in both ranges, about as
far as its 10 MHz figure sits below theirs (model_gain), because both come from the mixer bench,
which reads low. Its corner is 2 to 4% low.

Every figure lies inside the specification's range for its row, so nothing is added to the
pending list. The nearest are the slow corners' channel corner, 506 kHz in the low range at
slow_hot, 5.4% above 480 kHz (the fixture reads 532 kHz there), and the passband gain at typ,
0.73 dB under 22 dB. The in-channel gain is 3.3 dB (fast_hot) to 3.8 dB (slow_cold) above the
10 MHz figure of the specification's method, and the in-channel step agrees with the method's
within 0.2 dB (0.18 dB at fast_hot). The I/Q phase stays within 0.11 deg of quadrature at both tones.

### Four corners with the input shunt

`make inchannel` ran once on the finished circuit (commit c9aeb1e: the input shunt, the
attenuator drawn in the core and the bias drawn, all extracted), eight 4 us runs at once, while
the crossings run, the model cards and a CI run shared the machine (66 minutes of wall time).
The model rows come from `signoff sim bench/inchannel.toml inchannel_model --corner
typ,slow_cold,slow_hot,fast_hot` with the committed cards of acc5861.

| Corner | Passband gain, high (dB) | Range step (dB) | Corner, high (kHz) | Corner, low (kHz) | I/Q phase (deg) | I/Q gain (dB) |
|---|---|---|---|---|---|---|
| typ | 21.32 | 11.23 | 623 | 611 to 612 | 89.99 to 90.02 | at most 0.004 |
| slow_cold | 21.19 to 21.22 | 10.44 to 10.47 | 492 to 494 | 487 | 89.99 to 90.10 | at most 0.02 |
| slow_hot | 20.88 to 20.89 | 10.41 to 10.43 | 488 to 489 | 486 | 89.91 to 90.09 | at most 0.01 |
| fast_hot | 21.01 | 11.73 | 815 | 794 to 795 | 89.99 to 90.00 | at most 0.004 |

| Corner | Model, passband gain, high (dB) | Model, range step (dB) | Model, corner high / low (kHz) |
|---|---|---|---|
| typ | 20.62 | 11.55 | 608 / 607 |
| slow_cold | 20.39 | 10.52 | 480 / 477 |
| slow_hot | 20.00 | 10.61 to 10.62 | 485 / 481 |
| fast_hot | 20.45 | 12.21 | 781 / 787 |

Every transistor figure lies inside the specification's range. The passband gain moved by less
than 0.1 dB against the run before the shunt, as the shunt is high inside the channel, and stays
0.68 dB or more under 22 dB (the 21 dB aim is still missed at typ, slow_cold and fast_hot). The
channel corner fell by 3 to 5%, because Cf rose by 7% while the shunt lifts the corner of the
running receiver less than the fixture's: the low range at slow_hot, 486 kHz, is now 1.2% above
480 kHz and the nearest figure to a limit. The model's corner reads 1 to 2% below the
transistors', so its low range at slow_cold, 477 kHz, misses the project row model_corner_low of
bench/inchannel.toml; it stays in the pending list.

## Bias generator layout

The bias generator is drawn by `layout/bias.tcl` in the manner of the core: the kit's Magic
generators place every device, and the script adds the wiring. It is 173.5 by 116.4 um
(20,192 um2). Four rows are stacked from the bottom, each with an M3 channel above it. Every
terminal comes up to its net's track on an M4 stub, and a net used in two channels gets an M4
spine left of the rows. The circuit is unchanged, so LVS compares the layout with
`circuit/bias.sp` as it stands.

| Row, from the bottom | Units, left to right |
|---|---|
| NMOS mirror (8/4 units) | dummy, xm2, xmout_cmi, xm2, xmout_i, xm1, xmout_q, xm2, xmout_cmq, xm2, dummy |
| Cascodes (4/1 units), then start-up and switches | dummy, xmcas_cmi, xmcas_i, xm1c, xmcas_q, xmcas_cmq, dummy, then xmcn, xmkick_sense, xmkick, xmoff_n, xmoff_cas, xmoff_kick |
| PMOS mirror (8/4 units, xmcp 4/4), in one well | dummy, xm3, xm4, xmcp, xmcm, xm4, xm3, dummy, then xmkick_load, xmoff_p |
| Resistors (rppd 1/39.5 units) | dummy, xrcm1, xrcm2, xrcm3, xrcore, xrcm4, xrcm5, xrcm6, dummy |

- xm1 sits in the centre of the NMOS line and xm2's four fingers sit in pairs about it, so the
  ratio K = 4 is common-centroid. The I and Q outputs sit either side of xm1, and the CMFB
  outputs between xm2's fingers. The cascodes follow the same order above them.
- xm3 and xm4 are ABBA about xmcp and xmcm. The core resistor is the centre unit of the resistor
  line, with the six VCMREF units about it, so VCMREF = 3 x V(rsense) is set by one array.
- MOS dummies are two fingers of the unit with every terminal on the rail, and resistor dummies
  have both ends on VSS. LVS drops shorted dummies, so none is in the schematic.
- VSS, VCMREF and BIAS_ENB are labelled at the top of their spines. IB_I, IB_Q, IB_CMI, IB_CMQ,
  VDD and BIAS_EN are labelled at the left end of their tracks.

Extraction keeps capacitance only, so the wiring resistance is worked by hand. The rsense lead
from xrcore to the fingers of xm2 is about 390 squares of Metal3 and Metal4 at 0.088 ohm/sq,
which puts about 35 ohm in series with the 10.3 kohm core resistor. Since the current goes as
1/R^2, that lowers it by about 0.7%. The rails carry under 0.1 mA on 2 um tracks, and the
other nets carry 10 uA or less into cascode sources or feed gates only.

What failed on the way:

- **The first drawing had 16 DRC errors, all in the smallest devices.** The 0.13 um switches'
  bottom gate contacts carry 0.08 um2 of Metal1 and the 0.3 um pull-up's contacts 0.063 um2,
  under the 0.09 um2 of M1.d. The gate strap, drawn 0.21 um tall about the contact as for the
  core's wider devices, came within 0.16 um of the pull-up's contacts (M1.b, 0.18 um). The M3
  step that takes a switch's source clear of its drain joined two 0.4 um via pads with a 0.3 um
  line 0.6 um long and left 0.05 um notches (M3.b). The switches now have no bottom gate contact,
  the pull-up gets Metal1 along its contacts, the strap is raised by 0.025 um, and the step is
  drawn as wide as the pads. The next drawing was clean, and LVS matched from the first.

Runs and figures:

- `signoff run signoff/bias.toml -j 1` at a547f18 ends in SIGNOFF PASS in 3 min 21 s on a shared
  machine (2 min 10 s with `-j 2` on the same files). DRC is clean, LVS matches 30 devices and 9
  ports, and the extraction holds 445.3 fF of wiring.
- The row bias_start_block on the extracted layout, from `bench/bias_alone.sp`: four starts
  (10 ns and 10 us VDD ramps, each with the enable rising with VDD and late), loaded by the core's
  mirror inputs, with the smallest of the four output currents in the last microsecond of each
  start as the figure. A start whose outputs still move counts as zero. Each corner took 15 to
  27 s in the `-j 2` run.

| Corner | bias_start_block (uA), extracted layout | VCMREF (V) |
|---|---|---|
| typ | 10.04 | 0.306 |
| slow_cold | 6.82 | 0.227 |
| slow_hot | 10.28 | 0.349 |
| fast_hot | 14.64 | 0.403 |

- On the schematic the same bench reads 6.8235 uA at slow_cold, as the layout does
  (`signoff sim signoff/bias.toml bias_alone --corner slow_cold --schematic` at 0cdf05d).
- The receiver now simulates the drawn bias as Magic extracts it, 49 devices with the dummies and
  161 wiring capacitors, with no reduction. Before (7e4b0ee, schematic bias) and after (7054082),
  `signoff sim signoff/kinrx.toml startup --corner slow_cold` read an iref_ua of 6.8264 both times
  and a start time of 2.243 and 2.505 us, in 2 min 25 s and 2 min 34 s. `signoff sim
  signoff/kinrx.toml supply --corner typ` read 0.72961 mA both times, in 68 and 73 s. The start
  is 0.26 us slower with the wiring and the dummies' junctions. No row is on the start time.
- The planted layout fault `bias_mirror_unit_missing` leaves one of xm2's fingers out of the NMOS
  line. LVS catches it in the run above (xm2 is W=32 L=4 in the schematic and W=24 L=4 in the
  layout).
- The start-up fault `startup_kick_drain` now patches the schematic and the layout together,
  and its build redraws the bias block. In the run above it takes bias_start_block to 0 uA at
  slow_cold, where no start gets going, and at slow_hot, where the late enable after the slow
  ramp has not settled by the end of the run, and to 0.001 uA at typ in that same start.
  fast_hot still starts at 14.64 uA. In a scratch copy of
  a547f18 with the patch applied and `make gds DRAWN=bias`, `signoff sim signoff/kinrx.toml
  startup --corner slow_cold` reads 0 uA for bias_start, with 0.0002 uA or less in every start
  and the outputs left at 0.12 V (fast ramp, EN with VDD) or 0.97 to 1.01 V (the others), in
  2 min 32 s. The receiver's other rows were not
  run under the fault, and `signoff run signoff/kinrx.toml --only faults` was not run because it
  reruns all three of the receiver's faults.

## Attenuator in the core

The range attenuator is now part of the drawn core: circuit/core.sp instantiates atten, ATT_ON is
a port of kinrx_core (after VCMREF), and every receiver bench simulates the attenuator from the
extracted layout. We placed it on the mixer axis, between the tank and the series resistors.

- From the RF pins rightwards the axis holds the tank pair, the attenuator, rsn and rsp. The mixer
  switches of both channels start 8 um after rsp, which moves them 32.5 um to the right, into the
  free part of their row beside the RF-removal capacitor. The outline of the core is unchanged
  (434,668 um2).
- The 320 um switch (64 fingers of 5 um) is centred on the axis, with its attp bar on Metal3 above
  the axis and its attn bar below. rattp sits above the switch and rattn below it, each the
  mirror image of the other. RF_P comes down to rattp from its Metal4 line 10 um above the axis,
  and RF_N comes up to rattn from a Metal4 line 10 um below, which mirrors the RF_P line and
  serves the attenuator only.
- ATT_ON is a Metal3 pin on the axis at the right end of the switch, where the gate strap comes
  down. The layout gives no reason to move it in the port list, so it follows VCMREF. The pin
  test checks it like the other shared pins.
- The sizes are `mos(atten.sw)` and `res(atten.half)` in the layout script. The switch sets the
  length of the axis, so a wider one moves the mixer switches further right. A taller attenuator
  moves the RF lines outward, and the script stops with an error once they would reach the mixer
  rows.

The model bench's mixer decks still carry the attenuator across the tank as the schematic
(circuit/atten.sp), because the flat extracted core cannot be cut at the mixer. Their wiring file
brings the drawn attenuator's wiring on RF_P and RF_N, but not on its own nodes.

Extracted wiring (Magic's netlist before reduction, `make layout extract`):

| Net | 7e4b0ee, attenuator as schematic (fF) | 1ba742c, attenuator drawn (fF) |
|---|---|---|
| attp to attn | none | 14.6 |
| attp, all | none | 22.0 |
| attn, all | none | 21.7 |
| ATT_ON | none | 20.4 |
| RF_P | 10.9 | 15.6 |
| RF_N | 10.2 | 19.5 |
| whole core | 13,161 | 13,280 |

RF_N carries 3.9 fF more than RF_P, because the line below the axis is added to its line above.
Most of the remaining growth is about 5 fF on each bias track of the switch row and 3.3 fF on each
IF node, from the row's 32.5 um shift.

- **The switch's own strips loaded the tank.** The kit's generator draws Metal1 and Metal2 over
  the full 5 um of each of the 65 source and drain strips, and Magic extracts 109 fF between attp
  and attn from their sidewalls. In the high range that capacitance sits across the tank behind
  the two 73 ohm halves. With the drain vias on the upper 40% of each strip and the source vias on
  the lower (`viadrn -40 viasrc +40`) it fell to 55 fF, which still cost 1.25 dB of high-range
  gain at typ and 1.5 dB at slow_hot and took the range step at slow_hot to 8.80 dB, under its
  9 dB floor (table below). The contacts now also cover only the middle fifth of each strip
  (`diffcov 20`), which leaves 14.6 fF. Three contacts a strip at 17 ohm each (the PDK's Magic
  extraction rules) put about 0.35 ohm in series with the switch's 20 ohm, with 33 drain and 32
  source strips in parallel. The spreading resistance of the silicided diffusion between the
  contacts and the channel was not worked out. Extraction keeps capacitance only, so no run sees
  either.

Gain and range step from the ranges bench, I and Q, extracted core with bias and control as
schematics (`signoff sim signoff/kinrx.toml ranges --corner typ,slow_hot -j 2` after `make layout
extract`). The run with the vias split alone was made on a tree that was not committed.

| Core | Corner | Gain, high range (dB) | Gain, low range (dB) | Range step (dB) |
|---|---|---|---|---|
| 7e4b0ee, attenuator as schematic | typ | 17.639 to 17.648 | 6.368 to 6.374 | 11.271 to 11.274 |
| 7e4b0ee, attenuator as schematic | slow_hot | 17.268 to 17.286 | 6.926 to 6.941 | 10.327 to 10.360 |
| drawn, vias split alone | typ | 16.394 to 16.402 | 6.377 to 6.383 | 10.018 to 10.019 |
| drawn, vias split alone | slow_hot | 15.753 to 15.780 | 6.933 to 6.949 | 8.804 to 8.846 |
| 1ba742c, drawn | typ | 17.650 to 17.658 | 6.377 to 6.383 | 11.273 to 11.275 |
| 1ba742c, drawn | slow_hot | 17.227 to 17.245 | 6.933 to 6.949 | 10.278 to 10.312 |

The drawn attenuator moves the step by less than 0.01 dB at typ and by -0.05 dB at slow_hot, and
the high-range gain by +0.01 and -0.04 dB. The conversion bench at typ (`signoff sim
signoff/kinrx.toml conversion --corner typ`) agrees:

| Core | Gain, high range (dB) | I/Q phase (deg) | I/Q gain (dB) | Transimpedance at 100 kHz (kohm) |
|---|---|---|---|---|
| 7e4b0ee, attenuator as schematic, no samples | 17.639 to 17.648 | 89.998 | 0.0083 | 14.861 |
| 1ba742c, drawn | 17.650 to 17.658 | 89.999 | 0.0083 | 14.861 |
| 1ba742c, drawn, six mismatch samples | 17.526 to 17.666 | 89.549 to 90.383 | at most 0.044 | 14.817 to 14.965 |

The model bench (`signoff sim signoff/kinrx.toml model --corner C`) fits from the mixer decks with
the schematic attenuator and compares with the transistors on the extracted core:

| Core | Corner | Model gain error (dB) | P1dB, low range (dBm) | In-channel gain of the model, high / low (dB) |
|---|---|---|---|---|
| 7e4b0ee, attenuator as schematic | typ | 0.684 | -3.09 | 19.74 / 8.28 |
| 7e4b0ee, attenuator as schematic | slow_hot | 0.837 | -2.91 | 18.69 / 8.13 |
| cb2b693, drawn | typ | 0.709 | -3.10 | 19.73 / 8.30 |
| cb2b693, drawn | slow_hot | 0.843 | -2.92 | 18.65 / 8.13 |

The gain error grows by 0.03 dB at typ and 0.01 dB at slow_hot, against the 1 dB that its row
allows. The cause was not traced.

The fixture's benches at typ on 74587c4 (`signoff sim signoff/kinrx.toml baseband loop_tia loop_cm
startup standby --corner typ`, 1.9 minutes) read a channel corner of 643.3 to 683.0 kHz and
14.36 kohm at 100 kHz, as before the attenuator moved, TIA margin 64.5 deg, CM margin 80.5 deg,
10.04 uA of bias after start and 0.21 uA with EN low.

`signoff run signoff/core.toml` at cb2b693 ends in SIGNOFF PASS: zero DRC errors, an LVS match,
the filter corner of the core alone 559.8 to 827.4 kHz (ATT_ON held low by a bench source), and
the layout fault caught by LVS. `make mim` still gives 129,714 um2.

The attenuator's circuit fault (the switch's gate on VSS) now patches circuit/atten.sp and the
layout script together, and the fault rebuilds the core with `make layout extract`, so the
extracted core still matches the patched schematic. The model takes each range's IF current from
the mixer decks, which include the patched circuit/atten.sp, so the fault reaches the fit there.
In a patched copy of cb2b693, after `make layout extract`, the extracted switch had its gate on
VSS, the low range's mixer deck included the patched file, and `signoff sim signoff/kinrx.toml
model --corner typ` gave a P1dB of -14.65 dBm in the low range and 19.73 dB of in-channel gain in
both ranges, against -3.10 dBm, 19.73 dB and 8.30 dB on the clean tree. Sign-off's own fault run
at b6f45cf (`signoff run signoff/kinrx.toml --only faults -j 1`) planted it the same way and read
the same -14.65 dBm in 288 s. That run was stopped during its clean pass of the rows, which is
therefore not reported.

Wall times on this machine, shared with other work: `make layout extract` 26 s, the core's
configuration 1.4 minutes, ranges at two corners side by side 5.4 minutes, conversion at typ with
its six samples 10.4 minutes, the model bench at one corner 5.1 to 5.8 minutes. Not run: ranges,
conversion, the model and the short benches at slow_cold and fast_hot, the noise, supply, match
and in-channel records, and the receiver's configuration as a whole.

## 2 Mbps mode

RATE high selects the 2M PHY's channel. The decode gives CF_ON = EN and not RATE, and CF_ON
closes an NMOS switch (40/0.13 um, 8 fingers) in each TIA side that joins 16.7 of the 30 pF of Cf
to the virtual ground. The switch sits on the virtual-ground side, so in the 1 Mbps mode its
terminals swing only as much as the TIA input does, and its 28 to 74 ohm (fast_hot to slow_hot)
puts a zero above 120 MHz, far beyond the loop's 4 MHz crossover. With the switch open the far
node (CSP, CSN) would float, so a long NMOS (0.15/10 um, gate on VDD) ties it to the input,
252 to 547 kohm over the corners. The range still never changes the TIA, and RATE is the only
input that does.

The IF current division pulls harder at twice the frequency and pulls harder still in the low
range, so the share of Cf that switches out was set on the fixture (`baseband --at rate=0,1`)
with a hand-edited extraction, then confirmed on the drawn core:

| Attempt | Fixed / switched Cf (pF) | 2 Mbps corner, four corners (kHz) | TIA margin at ss, 1.08 V, 85 C, bcs, 2 Mbps (deg) | Result |
|---|---|---|---|---|
| 1 | 12 / 18 (60%) | 1,046 to 1,869 | 53.5 (review) | top above 1,800 at fast_hot |
| 2 | 12.8 / 17.2 (57%) | 1,002 to 1,800 | 54.9 with 13 pF (review) | top on the limit |
| 3, built | 13.3 / 16.7 (56%) | 977 to 1,761 | 55.2, 53.8 over 12 samples | inside, about 2% at each end |

- **The window leaves no room for the margin.** The 2 Mbps corner spreads 1.80:1 over the
  corners and both ranges against the row's 1.875:1, because the low range reads 12% below the
  high range at 2 MHz (6% at 1 MHz). More fixed Cf raises the margin at the slow, hot crossing
  with bcs passives (the review found 57.0 deg with 15 pF), but 15 pF puts the low end at 901 kHz.
  Halving the Miller capacitor in the mode made the margin worse (51.1 deg, review). The crossing
  stays in `signoff/pending` (crossing_pm_tia_2m). A larger first-stage current in the 2 Mbps
  mode would raise the loop gain at the corner, which was not sized.
- **The 10 MHz gain hardly moves.** Taking 56% of Cf out moved the gain at the offset by about
  0.01 dB at slow_hot (review run), not the 1 dB expected by hand, so the 2 Mbps noise figure
  differs from the 1 Mbps one mostly by its wider band.
- **CF_ON load.** With the switches and 157 fF of wiring the decode's CF_ON drives 0.33 pF at typ
  (0.325 pF at slow_cold and 0.336 pF at fast_hot, .ac of the fixture with a meter in CF_ON),
  inside the 0.55 pF that the flow's SDC budgets.

Extracted core, fixture benches (`signoff sim signoff/kinrx.toml BENCH --at rate=0,1` at 688fd81):

| Corner | Corner, 1 / 2 Mbps (kHz) | Zt at 100 kHz, 1 / 2 Mbps (kohm) | TIA margin, 1 / 2 Mbps (deg) | CM margin, 1 / 2 Mbps (deg) |
|---|---|---|---|---|
| typ | 641 to 684 / 1,242 to 1,409 | 14.36 / 14.16 | 65.3 / 64.8 | 77.1 / 85.1 |
| slow_cold | 521 to 550 / 977 to 1,108 | 15.57 / 15.33 | 62.0 / 69.2 | 76.7 / 83.9 |
| slow_hot | 530 to 562 / 1,006 to 1,133 | 15.72 / 15.72 | 61.1 / 60.8 | 79.4 / 87.5 |
| fast_hot | 797 to 853 / 1,562 to 1,761 | 13.12 / 12.95 | 66.3 / 63.9 | 76.7 / 84.1 |

The rows that need a receiver transient in the mode run in `make rate2m` (four corners at once,
16 minutes on 8 shared cores at 688fd81, SIGNOFF PASS), extracted core and bias:

| Corner | Gain, high range (dB) | Range step (dB) | I/Q phase (deg) | I/Q gain (dB) | Noise figure 10 kHz to 1 MHz, estimate (dB) |
|---|---|---|---|---|---|
| typ | 19.50 to 19.55 | 11.18 to 11.21 | 90.37 | 0.046 | 16.52 |
| slow_cold | 18.56 to 18.57 | 10.39 to 10.40 | 89.94 | 0.017 | 16.21 |
| slow_hot | 19.05 to 19.21 | 10.30 to 10.33 | 89.86 | 0.161 | 18.08 |
| fast_hot | 19.57 to 19.58 | 11.76 to 11.77 | 90.51 | 0.010 | 16.86 |

The gain and step equal the 1 Mbps figures within 0.1 dB, because the 10 MHz offset sees hardly
any of Cf, and the noise figure is referred through this gain, as the review asked.

- **In the channel the mode does not double the corner.** `make inchannel`'s 2 Mbps mode ran at
  typ only (both ranges, `signoff sim bench/inchannel.toml inchannel --corner typ --at rate=1`,
  29 minutes for the two runs at once on shared cores). The first tones, 600 kHz and 2 MHz, gave a
  first-order corner of 742 kHz, because beyond the corner the loop's own roll-off steepens the
  response (on the fixture the same pair reads the 1,409 kHz corner as 1,080 kHz). With 600 kHz
  and 1.2 MHz the fit gives 1,041 kHz in the high range and 1,014 kHz in the low range, a passband
  of 21.96 dB and a step of 11.29 dB, against 623 and 611 kHz and 21.32 dB at 1 Mbps, so the
  mode raises the running receiver's corner by 1.67 times where the fixture shows 2.06. The
  passband that the fit extrapolates is 0.64 dB above the 1 Mbps one, which the unchanged Rf does
  not explain, so the response between the tones is still steeper than first order and the corner
  reads low. By the 1 Mbps ratio of in-channel to fixture corners the slow corners would read near
  or below 960 kHz in the channel. The other corners were not run, and the item stands in
  `signoff/pending` (inchannel_2m).

At the crossings with bcs passives (schematic, as the crossings run simulates) the 2 Mbps corner
reads 1,569 to 1,770 kHz at ss, 1.08 V, 85 C and 1,571 to 1,781 kHz at ff, 1.32 V, -40 C, and the
hand-edited extraction gave 1,012 to 1,794 kHz over six crossings.

## Switched Cf in the core

The drawn core follows the 2 Mbps mode and the standby pull-ups of the schematic. Each TIA side
holds two fixed Cf units of 66.6 um (OUTP to INP) and three switched units of 60.9 um (OUTP to
CSP), the switch from CSP to INP and the long DC device beside it. The three standby PMOS of each
channel are in its PMOS mirror row. CF_ON and BIAS_EN are Metal4 pins on the axis, where the
spines of the two halves meet, in the manner of VDD and IB_TIA, so the I and Q halves see the
same wire. The sizes are the script's `mim(tia.cf)`, `mim(tia.cfsw)`, `mos(tia.cfsw)`,
`mos(tia.cfdc)`, `mos(tia.standby)`, `mos(cm.standby)` and `mos(cm.standbyout)`.

- The capacitor field has six columns at a 71.6 um pitch. Its first line holds the switched units,
  the P side's three on the left and the N side's three mirrored on the right, so no other lead
  runs under them and CSP and CSN never run side by side. The rest keep their order, and with the
  smaller pitch the first fixed pair now fits beside the resistors.
- Each side's switch (8 fingers of 5 um) and DC device sit just above the resistor channel,
  between the leads of its last two switched units, with a substrate tie of their own. The script
  stops with an error if larger devices would reach the leads of the field's outermost line. CSP
  is a Metal3 track of 143 um between the first and third unit's leads, and its track lies
  between INP and CSN, which has no length in common with it.
- The TIA's pull-up sits right of the tail dummies on IB_TIA. The CMFB's two are either side of
  cmout, on IB_CMI (IB_CMQ) and on CMI_O (CMQ_O).
- Under 0.5 um the kit's generator puts the gate contacts 0.12 um from the source and drain Metal1
  (M1.b), and the strips' Metal1 and Metal2 fall under their minimum areas. The 0.15 um DC device is
  therefore drawn without the generator's gate contacts, with a poly contact added by hand in the
  middle of its 10 um gate and Metal1 added along the strips.

| Pin | Layer | Place (um) |
|---|---|---|
| CF_ON | Metal4 | x = -53.0, on the axis |
| BIAS_EN | Metal4 | x = -46.0, on the axis |

Figures of the drawn core against the previous layout (940b8ae, extracted with the same flow):

| Figure | 940b8ae | 70a2d8e |
|---|---|---|
| Outline (um) | 397.7 x 1463.4 | 430.6 x 1319.1 |
| Area (um2) | 582,638 | 567,996 |
| MIM, schematic and drawn (um2) | 135,051 | 135,066 |
| Largest MIM unit (um2) | 4,998 | 4,436 |
| Wiring, Magic's netlist (fF) | 20,545 | 20,944 |
| INP wiring (fF) | 1,602 | 1,485 |

Extracted coupling of the switched nodes in the I half (the Q half reads the same):

| Net | Total (fF) | To VSS (fF) | To its own input (fF) | To its own output (fF) | To all other nets (fF) | Largest others (fF) |
|---|---|---|---|---|---|---|
| CSP | 175.7 | 111.0 | 26.1 | 15.4 | 23.3 | DP 5.0, INN 4.8, DN 4.6, AI_P 1.9 |
| CSN | 168.9 | 111.9 | 23.6 | 14.3 | 19.1 | NULLN 4.1, AI_N 3.9, AI_P 2.2, NULLP 1.9 |

The VSS share is the bottom plates over the substrate. Most of the other coupling comes from the
leads of the second and third lines, which pass under the switched units on Metal2. It is about
0.1 % of the switched 16.7 pF, and the P and N sides differ only in which of those leads they
cover. CF_ON carries 156.8 fF of wiring and BIAS_EN 133.2 fF, for the load budget of the decode.

- **The first drawing shorted XG to VSS in both halves.** The switch group's tie came down to the
  VSS track on Metal4 where a sense resistor's XG stub goes up from the resistor row to its own
  track, and the two lines overlapped between the tracks. Every stub of the group above the
  channel now comes down on Metal2, which only the field's leads use there. DRC was clean from
  the first drawing.

Runs, after `make layout extract`:

- `signoff run signoff/core.toml` ends in SIGNOFF PASS in about a minute: zero DRC errors, an LVS
  match with CF_ON and BIAS_EN in the port list, the filter corner of the core alone (CF_ON high)
  561.2 to 885.0 kHz, and the layout fault caught by LVS. On the same bench the schematic reads
  683.4 kHz at typ and 873.3 kHz at fast_hot (`signoff sim signoff/core.toml baseband --corner
  typ,fast_hot --schematic`), and the layout 686.9 and 885.0 kHz.
- The receiver benches on the extracted core (`signoff sim signoff/kinrx.toml baseband --corner typ
  --at rate=0,1` and `loop_tia --corner slow_hot --at rate=0,1`):

| Bench | Rate | Figure | Extracted core |
|---|---|---|---|
| baseband, typ | 0 | channel corner (kHz) | 641.5 to 683.9 |
| baseband, typ | 1 | channel corner (kHz) | 1,241.6 to 1,409.1 |
| baseband, typ | 0 / 1 | transimpedance at 100 kHz (kohm) | 14.361 / 14.156 |
| loop_tia, slow_hot | 0 | phase margin (deg), UGF (MHz) | 61.07, 2.12 to 2.49 |
| loop_tia, slow_hot | 1 | phase margin (deg), UGF (MHz) | 60.80, 1.50 to 1.88 |

The 2 Mbps corner is judged by its own row, corner_2m (section "2 Mbps mode"). iq_match at typ without samples reads 2.2e-5 deg and 3.1e-6 dB, and the standby bench at typ
0.031 uA with EN low. The other corners, the noise, supply, match and in-channel records and the
receiver's configuration as a whole were not run on this layout.

## Substrate ties of the input shunt

- **The outer edge of the last shunt row lay 20.9 um from a substrate tie.** Every part of N+Activ
  must lie within 20 um of a substrate tie (the kit's latch-up rule LU.b). Each shunt row had its
  tie on the inner side only, and its 20 um fingers reach 20.9 um beyond it. Rows s0 to s2 have the
  next row's tie just outside them, but s3 has the resistor row, which has no tie. So in each half a
  strip of 297.8 x 0.87 um at the outer edge of s3 was out of reach. The kit's deck, as sign-off runs
  it, flags only an N+Activ region that is out of reach as a whole, and it passed this one.
  Fix: the last shunt row of each half also has a tie along its outer side (`end_row n "" 1` in
  `layout/kinrx_core.tcl`). This makes the block 3 um taller, 430.6 x 1322.1 um, and its wiring goes from
  20,944 to 20,958 fF (`make extract` at 7632cdb). DRC and LVS of signoff/core.toml pass at 7632cdb.
  A part-wise reading of LU.b and LU.a, run there with KLayout's Python on the GDS of `make layout`,
  finds no N+Activ or P+Activ part out of reach in kinrx_core or bias. That script is not part
  of the project, and CI does not run it.

## Linearity

`make linearity` (`kinrx/linearity.py`, `bench/linearity.toml`) records the in-channel IIP3 and the
blocking levels of the receiver, which the specification does not limit. The model runs at the
four locked corners in both ranges and both modes, and the transistors run at typ at the model's
answers. Levels are the available power of each tone at the matched 100 ohm antenna port, and the
gain is the output amplitude over the port amplitude, as in the specification's gain.

| Test | 1 Mbps | 2 Mbps |
|---|---|---|
| Two tones f1, f2, equal levels | LO + 150 kHz, LO + 450 kHz | LO + 300 kHz, LO + 900 kHz |
| Product 2 f1 - f2 | LO - 150 kHz | LO - 300 kHz |
| Wanted tone, -60 dBm | LO + 500 kHz | LO + 1 MHz |
| Blockers | LO + 3 MHz, LO + 10 MHz | LO + 3 MHz, LO + 10 MHz |
| Fit window | 0.8 to 4.13 us (two tones), 0.8 to 2.8 us (blocking) | 0.4 to 2.07 us, 0.4 to 1.4 us |

- **Tones.** Every tone rises on a raised cosine over 0.3 us (0.15 us at 2 Mbps), so a blocker
  does not kick the baseband pole at its start. Both tones are B sources in series in each leg of
  the 100 ohm source (`bench/lib/linearity.sp`), with the LO, loads and supply of the conversion
  stimulus.
- **Sidebands.** Each output is fitted on its own (`kinrx/tone.py`), and the I and Q phasors at
  each frequency are combined into the parts above and below the LO. The product and f1 then sit
  at the same offset on either side of the LO and see the same channel filter. Every product of
  the pair falls at an odd multiple of the spacing, and those are orthogonal over half a period of
  the spacing, which sets the window.
- **IIP3.** From one level with the 3:1 extrapolation, P + (P1 - P3) / 2, with P1 the output of
  f1 and P3 that of the product. The model runs at -34, -30 and -26 dBm per tone in the high range
  and -22, -18 and -14 dBm in the low range, and its figure is the middle level's. The product's
  slope over the three is given beside it. The transistors run once, 20 dB under the model's IIP3.
- **Blocking.** The blocker level that takes 1 dB off the wanted tone's gain without a blocker.
  Every blocker run has a twin with the blocker alone, which is subtracted from it before the
  wanted tone is fitted. The model searches the level: two runs 2 dB either side of a guess, then
  runs where the log of the share that the blocker takes, 1 - g / g0, interpolates to 1 dB, until
  a run lies within 0.1 dB of it and two runs bracket it. The transistors run at the model's level
  with and without the wanted tone, and once without a blocker.
- **Model instance.** The model's benches place it through `bench/lib/model_dut.sp`, which holds
  its one instance line.

### Rerun with the final cards

The model step was rerun on the merged model and its regenerated cards (`signoff sim
bench/linearity.toml linearity_model --corner typ,slow_cold,slow_hot,fast_hot -j 4` at 16fe6f7,
24 minutes, the first four beside the end of a CI run). Every corner gave both ranges and both
modes except slow_hot, whose 2 Mbps low range stopped with "the loss does not grow from -10.5 to
-8.47 dBm". The low range now reads 6.3 to 7.2 dB at the wanted tone, 11 to 12 dB under the high
range, where the old cards gave about -1 dB. The datasheet's table comes from this run, and the
tables below are the earlier ones.

### Run at typ and the corners

The run below is of this branch with the model of branch model-states merged (its RATE port), on
8 shared cores, at most two ngspice runs at a time. It was made step by step rather than by one
`make linearity`: the model bench by corner (`signoff sim bench/linearity.toml linearity_model
--corner C`, with `LINEARITY_MODEL_MODES` and `LINEARITY_MODEL_RANGES` to split it), the transistor
points by `LINEARITY_POINTS=... signoff sim bench/linearity.toml linearity --corner typ
--schematic`, and the table by `python3 -m kinrx.linearity table`. The transistors are the
schematic core with the bias and the decode.

Model, each corner's committed card (not run: the 2 Mbps mode everywhere, and the low range at
slow_hot, whose search found no run past 1 dB up to +7 dBm):

| Corner | Range | Mode | IIP3 (dBm) | IM3 slope (dB/dB) | Blocking at 3 MHz (dBm) | Blocking at 10 MHz (dBm) | Gain at the wanted tone, no blocker (dB) |
|---|---|---|---|---|---|---|---|
| typ | high | 1 Mbps | -5.27 | 3.12 | -8.23 | -0.35 | 17.45 |
| typ | low | 1 Mbps | 12.72 | 1.58 | -1.34 | 13.00 | -1.07 |
| typ | high | 2 Mbps | not run | not run | not run | not run | not run |
| typ | low | 2 Mbps | not run | not run | not run | not run | not run |
| slow_cold | high | 1 Mbps | -7.50 | 3.27 | -11.14 | -2.83 | 16.81 |
| slow_cold | low | 1 Mbps | 10.87 | 2.99 | 5.91 | 17.45 | -0.72 |
| slow_cold | high | 2 Mbps | not run | not run | not run | not run | not run |
| slow_cold | low | 2 Mbps | not run | not run | not run | not run | not run |
| slow_hot | high | 1 Mbps | -3.36 | 3.13 | -11.23 | -3.79 | 16.29 |
| slow_hot | low | 1 Mbps | not run | not run | not run | not run | not run |
| slow_hot | high | 2 Mbps | not run | not run | not run | not run | not run |
| slow_hot | low | 2 Mbps | not run | not run | not run | not run | not run |
| fast_hot | high | 1 Mbps | -3.43 | 3.08 | -7.95 | 0.52 | 17.72 |
| fast_hot | low | 1 Mbps | 16.28 | 3.01 | 11.01 | 19.65 | -1.44 |
| fast_hot | high | 2 Mbps | not run | not run | not run | not run | not run |
| fast_hot | low | 2 Mbps | not run | not run | not run | not run | not run |

Transistor points at typ (schematic core) beside the model at the same levels:

| Figure | Range | Mode | Level (dBm) | Model | Transistors | Transistors less model | Source | Wall time (min) |
|---|---|---|---|---|---|---|---|---|
| Loss, blocker at 3 MHz (dB) | high | 1 Mbps | -12.95 | 0.51 | 1.43 | +0.92 | schematic | 29 + 30 |
| Gain at the wanted tone, no blocker (dB) | high | 1 Mbps | none | 17.45 | 19.32 | +1.86 | schematic | 27 |
| IIP3 from one level (dBm) | high | 1 Mbps | -26.30 | -5.66 | -0.31 | +5.35 | schematic | 41 |

- The model's two-tone figure is one level 20 dB under its IIP3 with its linear run taken off, and
  the product's slope over three levels 4 dB apart is given beside it. The transistor point has a
  single run, so the model beside it is read the same way. Taking the model's linear run off at
  that level moves its IIP3 from -5.66 to -5.34 dBm.
- The transistors' product, -52.0 dBc at -26.3 dBm, sits at the level of the floor that one run
  leaves on the model (its pair at -60 dBm reads -53 dBc at the product's offset), so their IIP3
  of -0.3 dBm is an estimate. A run of the pair at -60 dBm on the transistors (41 minutes) would
  take that floor off. It was not run.
- The 3 MHz point was placed at -12.95 dBm, the 1 dB level of the model as it was in main before
  the merge. The merged model puts that level at -8.23 dBm at typ and loses 0.51 dB at -12.95 dBm,
  where the transistors lose 1.43 dB, so their 1 dB level lies below -12.95 dBm. Fitted without
  the run of the blocker alone, the transistors' loss read 1.10 dB.
- The 2 Mbps mode and the transistor points of the low range and of 10 MHz were not run.

What looked wrong in the model:

- The committed cards in `model/cards/` predate the merged model. They carry `pole`, which the
  model no longer declares and ngspice ignores with a warning, and none of `f_tia`, `q_tia`,
  `zt_fast`, `f_tia_fast`, `q_tia_fast` or the antenna parameters. Every corner therefore runs the
  TIA response and the 2 Mbps values of typ, and the corner figures above differ only through the
  other parameters.
- The model's gain at the wanted tone (500 kHz) is 1.86 dB under the schematic transistors'
  (17.45 dB against 19.32 dB at typ, high range).
- The model's IIP3 sits about 5 dB under the transistors'. The output stage is a tanh matched to
  the TIA's 1 dB point, and the TIA clips harder than a tanh, so the model makes more IM3 below
  compression than the transistors do.
- In the low range the model's gain at the wanted tone is -0.7 to -1.4 dB, 18 to 19 dB under the
  high range, against a range step of 12 +/- 3 dB in the specification. The product's slope at
  typ in the low range is 1.58, so that IIP3 is not a cubic's.
- In the low range a 10 MHz blocker at +9 dBm raised the model's wanted gain by 0.56 dB before it
  compressed it, and at slow_hot the loss at 3 MHz fell from 0.92 to 0.88 dB between +6.56 and
  +7.06 dBm. The model's blocking levels in the low range reach +6 to +20 dBm, where its antenna
  and mixer are still linear and the transistors would not be.

What failed on the way:

- **The drawn core had no RATE pin at first.** At 62d13b3 `make extract` stopped because CF_ON and
  BIAS_EN had no label in the layout, so the transistor points of the run below use the schematic
  core (`--schematic`). The drawn core now carries them, and `make linearity` takes the extracted
  core unless `LINEARITY_CORE=--schematic` is given.
- **A pair about the LO measured a harmonic.** The first pair sat at LO + 150 kHz and LO - 150 kHz,
  which halves the window. Both fold onto one 150 kHz tone in each output, and since the receiver
  limits at baseband its third harmonic stands in for the product, with a size that follows the
  tones' phases (more than 3 dB across phases for a cubic, `tests/test_linearity.py`). Its
  transistor run was stopped after 33 minutes. The pair now sits on one side of the LO.
- **The model's product had a floor.** With the model of main, the product read -63 dBc at
  -40 dBm, a slope of 2.5, because the slow settling of the TIA's input network leaks into the
  lowest offset. The model's runs now take off their pair at -60 dBm, scaled to the level. At
  -80 dBm that pair was at the simulator's tolerance and left a floor of its own.
- **The blocker's own settling read as desensitisation.** Fitted on the run alone, the model's
  wanted tone in the low range lost 0.36 dB at +1 dBm and gained 0.17 dB at +2.4 dBm. The
  blocker is 50 to 60 dB above the wanted tone, and its settling and products at low offsets are
  not orthogonal to the wanted tone over the window. The run of the blocker alone is now taken
  off first.
- **The stop time was printed to 6 digits.** The first window ended after the trace, so every run
  now goes 10 ns past its window.
- **Blocking from a straight line in dB** between runs 1.5 dB apart read 0.07 dB off a known
  curve. The log of the share is interpolated instead, which is exact where the share grows as the
  blocker's power.
