Design review
=============

The plan was read against the specification by reviewers who had no part in
writing it. They worked concrete cases by hand at the corners and against the
budgets, and nothing was simulated for the review. DR-1 to DR-14 come from the
first reading, DR-15 to DR-18 from a second reading of the fixes, and SR-1 to
SR-5 from a second review of the revised plan.

R-1 and R-2 come from a review of the first cut, which ran the specification's
crossings on the schematic and 200 mismatch samples of a short .ac bench. R-3
to R-7 come from a reading of the plan's revision by hand. AR-1 to AR-5 come
from a review of the change that closed R-1 and R-2 (series resistance, Rf,
Cf, input damping and one tail reference for both TIAs), made before it was
merged, with simulations of the schematic at the locked corners and at
crossings.

MC-1 to MC-10 come from a check of the behavioural model against the transistors
at typ in the states that the model bench does not visit (operating points, .ac,
.noise and transients of up to 300 ns on the extracted core), and MC-8 from
`make compression`.

R-8 to R-15 come from a review of the landed design (every part of the
specification built) in a fresh clone: netlists, layout script, benches and
waveforms were read, and review runs that CI does not make were simulated on the
schematic and the extracted core.

R-16 to R-21 come from a review of the landed design at 23ac98b in a fresh
clone, and R-22 to R-29 from a reading by hand of the plan that followed it
(noise margin, the attenuator and bias drawn). AR-6 to AR-13 come from a review
of the input shunt, made before it was built, with simulations of a candidate
(NMOS capacitors with the gate on VDD) on the schematic and on an extracted core
edited by hand, at the locked corners and at crossings. The shunt was changed
after that review, and the covers name the runs of the design as built.

AR-14 to AR-16 come from a review of the 2 Mbps mode and the standby pull-ups,
made before they were built, with simulations of a hand-edited extracted core
at the locked corners and at two crossings. The review's candidate switched 60%
of Cf; 56% was built, and the covers name the runs of the design as built.

Benches are plain ngspice decks run by signoff at typ, slow_cold, slow_hot and
fast_hot. The Python measurements in kinrx have their own unit tests under
tests.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Driving the mixer straight from the tank needed Cf of 111 pF per side,
       about 297,000 um2 of MIM in all. The kit's DRC allows 174,800 um2 on a
       chip (MIM.gR) and 5,625 um2 in one device (MIM.g).
     - serious
     - A series rppd of about 1.3 kohm per leg sets the current, with Rf about
       7.5 kohm and Cf sized from the closed-loop .ac. The core's MIM budget is
       110,000 um2 in units of at most 5,625 um2.
     - DRC and LVS of the drawn core in signoff/core.toml, and
       scripts/mim_total.py for the total from the netlist.
   * - DR-2
     - P1dB in the low range missed -10 dBm by 2 to 5 dB. The output clipped
       near 0.26 V differential against the 0.46 V a tanh needs.
     - serious
     - Rf of 7.5 kohm cuts the output current to 30 uA. A 20 uA DC sink at each
       TIA input lifts the output common mode (see SR-2).
     - The model's p1db_low_dbm and one transistor run at -10 dBm compared
       with the model (pending).
   * - DR-3
     - A 50 ohm NMOS attenuator did not track the mixer's input resistance,
       which is mostly the TIA input. The step read 8.6 dB at ss, 1.08 V and
       85 C, and 16.6 dB at typ, against 12 +/- 3 dB.
     - serious
     - The attenuator is about 180 ohm of rppd across the tank, with an NMOS
       switch below 20 ohm at ss, 1.08 V and 85 C. The step becomes a ratio of
       rppd values and the fixed transformer.
     - ranges bench with both ranges in one deck (range_step_db).
   * - DR-4
     - The noise termination was undefined. Re(Z) = 46 ohm from .ac of the
       transformer put the estimate near 34 dB, and other readings gave 18 to
       34 dB.
     - serious
     - R_term is 1/Re(Y) of the transformer with its 100 ohm antenna, seen
       from RF_P and RF_N at 2.44 GHz, about 680 ohm.
     - noise bench, which computes R_term by .ac in the same deck and prints
       r_term_ohm beside nf_db. tests/test_rf.py checks R_term.
   * - DR-5
     - The feedback factor at 650 kHz was about 0.2 and the loop gain about 3.
       The corner came out at 442 to 460 kHz at typ and 358 kHz at slow_cold,
       below 480 kHz (the specification, Binding rows).
     - serious
     - The unity-gain frequency is at least 15 MHz, for a loop gain of 5 at
       650 kHz. Cf is sized from the closed-loop .ac of the baseband fixture,
       with the typical corner aimed at 680 kHz.
     - baseband bench (f3db_khz) and tests/test_filter.py.
   * - DR-6
     - An attenuator across the mixer input cut the TIA's source to about
       150 ohm per side and the corner to about 300 kHz. The low range must
       not change the TIA (the specification, Invariants).
     - serious
     - The attenuator shunts the tank ahead of the series resistors. The TIA's
       source changes by about 15% between ranges.
     - baseband bench in both ranges (see SR-5).
   * - DR-7
     - With outputs and inputs at VDD the pair and output devices are off and
       no branch carries current. The CMFB needs pair current to pull the
       outputs down.
     - serious
     - The CMFB drives the gates of the TIA's output PMOS sources, so outputs
       near VDD turn the sources off, and the input sinks pull the outputs down
       through Rf. The CMFB has no output sink of its own.
     - startup bench (see SR-1).
   * - DR-8
     - Tian's probe must sit in series inside the loop, but the loop nets were
       inside the drawn core, where a bench cannot split a node.
     - serious
     - The amplifier outputs and output nodes, and the CMFB outputs and TIA
       common-mode inputs, are separate ports of kinrx_core, joined in
       kinrx.sp.
     - loop_tia at the joined AI/BBI pairs in antiphase, and loop_cm at the
       joined CMFB output and TIA CM input pairs. tests/test_loop.py checks
       the return ratio of a known loop.
   * - DR-9
     - The 245 ns baseband pole has not settled in the run. A plain DFT over
       100 to 300 ns gives up to 3 degrees and 0.5 dB of I/Q error on a
       perfect circuit.
     - serious
     - Amplitude and phase come from a least-squares fit of cosine, sine,
       offset and a slow decay over the last two IF periods.
     - tests/test_tone.py, on tones of known gain and phase with a decaying
       tail.
   * - DR-10
     - The nominal corners are symmetric, so switch_dc read zero for any
       design. The method also divided by 2 Rf and averaged before settling.
     - serious
     - Each switch's current is read from its own series resistor (see DR-15).
       A 6-sample mismatch run is kept as a project row.
     - supply bench, tests/test_switch.py, and the project row
       switch_dc_mismatch (6 samples at typ).
   * - DR-11
     - The .ac took the switches at the LO's t = 0 level (off) while the
       transient switches them, so the 10 MHz transimpedance depended on the
       switch state.
     - minor
     - The .ac current is injected at the virtual-ground nodes by name with the
       switches off, in the same run.
     - conversion bench.
   * - DR-12
     - The noise budget used 4 nV/rtHz and a gain of 8.9 where the gain budget
       gives 8. At 5 nV/rtHz the estimate is about 16 dB, 17 dB with the input
       sinks.
     - minor
     - No change from the review. The first cut then read 24 dB, with an
       input noise of about 12 nV/rtHz at 100 kHz. The TIA pair now runs at
       180 uA with 4800 um2 of gate a device, and its loads and sinks are
       degenerated by rppd.
     - noise bench (nf_db). tests/test_rf.py checks the arithmetic.
   * - DR-13
     - About 30 transients of 5 CPU-minutes with the layout checks and flow
       come to about 170 CPU-minutes, about 95 minutes on two cores.
     - minor
     - Planted faults are aimed at short benches (filter corner, p1db at
       typical).
     - The README records the CI time on this machine's cores. A two-core run
       is pending.
   * - DR-14
     - The tank sees a series branch of about 3 kohm against its own 680 ohm,
       so S11 is about -4 dB against the -10 dB stretch row.
     - minor
     - None. The series branch sets the current and the MIM area (DR-1), so
       the stretch row stays unmet and gates nothing.
     - match bench, LO 10 MHz below the tone. tests/test_rf.py checks S11.
       The bench reads -13 to -20 dB at typ, better than the review's estimate,
       because the open attenuator loads the tank as well.
   * - DR-15
     - DR-10's fix subtracted the nominal 20 uA sink current from the current
       in Rf. Rf spreads about 9% over the res corners, so a circuit with no
       switch current read about 1.8 uA against 1.0 uA.
     - serious
     - Each switch's DC current is the mean voltage across its series resistor
       over its own quarters, divided by the resistance and by four, after the
       RF side has settled.
     - supply bench (switch_dc_ua). tests/test_switch.py uses a known DC share
       in one quarter.
   * - DR-16
     - DR-4's 3.3 kohm across RF_P and RF_N already held both series
       resistors. The TIAs saw about 5.9 kohm, and noise, corner and phase
       margin all read optimistic.
     - serious
     - R_term across RF_P and RF_N is about 680 ohm, and the attenuator stays
       in place.
     - noise, baseband, loop_tia and loop_cm share the fixture. The noise
       bench prints r_term_ohm and r_switch_ohm (about 3.3 kohm).
   * - DR-17
     - Two 20 uA input sinks at about 0.2 mS add about 19 nV/rtHz at the
       output, close to 1 dB of NF, and draw their DC from the output stage.
     - minor
     - The sinks get a noise budget row and at least 10 um2 of gate each. Each
       output stage stands at the sink current plus at least 45 uA.
     - noise bench, and the low-range compression run (pending).
   * - DR-18
     - The RF-removal capacitors take 4 to 6% of the injected 10 MHz current,
       so DR-11's 3% check would fail on a correct design. The gain moves well
       under 0.1 dB.
     - minor
     - The share is printed with no limit.
     - The conversion bench printed rf_cap_share_pct on the schematic (7.6% at
       typ in the first cut). It read the capacitor's value from the device,
       which the extracted core no longer names, so it is no longer printed.
   * - SR-1
     - With the outputs at VDD and EN high, Rf holds the inputs near VDD. The
       pair and the second stage are off and the 65 uA loads hold the outputs
       at VDD, yet iref_ua passes.
     - serious
     - The CMFB turns the output sources off when the outputs are high (see
       DR-7), so no output sink has to beat them. iref_ua reads zero for
       any start whose output common modes do not settle between
       VCMREF + 0.05 V and VCMREF + 0.30 V with each output within 50 mV of
       its channel's common mode.
     - startup bench, four starts from outputs at VDD (10 ns and 10 us ramps,
       EN high through the ramp or raised late). tests/test_start.py checks
       the gate.
   * - SR-2
     - The CMFB held the outputs at VCMREF while the plan put the inputs there.
       The inputs then sit at 0.3 V - 20 uA x 7.5 kohm = 0.15 V, the low range
       needs the outputs to reach 0.07 V, and the sinks leave saturation at
       -40 C.
     - serious
     - VCMREF is the input level. The CMFB regulates the outputs to VCMREF plus
       the sink current times Rf, using a replica sink in a replica rppd.
     - startup bench, whose window rejects outputs left at VCMREF, and the
       low-range compression run (pending).
   * - SR-3
     - loop_tia ran only with the I switches on, which adds 13 degrees of phase lead
       (Cf 25 pF, 5 pF at the input, 13 MHz crossover). With the LO low a
       60 degree reading becomes about 46, against 55.
     - serious
     - loop_tia also runs with all four LO phases low.
     - loop_tia with the I switches on in both ranges and with the LO low.
       Every margin is printed under pm_deg and judged.
       tests/test_loop.py checks a known two-pole loop.
   * - SR-4
     - iq_gain_db and gain_error_db were signed against a 1.0 dB maximum, so I
       3 dB below Q read -3 dB and passed.
     - serious
     - iq_gain_db is the absolute I/Q difference. The model's gain_error_db
       will be the absolute error, a rule written into its pending entry.
     - conversion bench. tests/test_tone.py runs the pair in both orders.
   * - SR-5
     - The filter row reported one range, which can hide a miss of 900 kHz by
       the other (910 kHz high against 885 kHz low at fast_hot).
     - serious
     - Both ranges' corners are printed under f3db_khz and each is judged.
     - baseband bench.

   * - R-1
     - The noise figure read 21.9 dB at ss, 1.08 V, 85 C with wcs passives,
       20.5 dB at ff, 1.32 V, 85 C with wcs passives and 20.0 dB at ff,
       1.08 V, 85 C. Heat adds 0.8 dB of circuit noise and the gain fell to
       14.9 dB there.
     - serious
     - A fourth locked corner, slow_hot. The series resistors are halved to
       655 ohm with Rf 7.5 kohm and Cf 28 pF, and a series RC across each
       TIA's inputs damps the loop near 10 MHz (see AR-3). The measured cause
       of the lost gain was the TIA input impedance at 10 MHz (about 1.2 dB of
       1.48 dB), not the switch overdrive (0.16 dB), so VCMREF is unchanged.
     - noise bench at four corners on the extracted core (CI), and the
       crossings run in the design notes.
   * - R-2
     - The I and Q transimpedance at 10 MHz differed in phase with a sigma of
       2.24 deg over 200 samples, because each TIA mirrored its tail from its
       own reference.
     - serious
     - One reference for both tails (port IB_TIA), tail mirrors of 2/2 um
       units, and load degeneration resistors of 16 times the area. Found by
       switching mismatch on in one device group at a time.
     - project row iq_phase_spread (100 samples at each locked corner,
       statistic 3sigma, within +/-3 deg) and the longer mismatch run in the
       design notes.
   * - R-3
     - Doubling Cf with the first cut's Miller, RF-removal and tank capacitors
       came to 146,467 um2, above the 140,000 um2 first proposed.
     - serious
     - The core's budget is 150,000 um2. The change above needs 129,714 um2,
       largest unit 4,665 um2.
     - the core's DRC in signoff/core.toml, and scripts/mim_total.py.
   * - R-4
     - Halving the series resistance alone leaves slow_hot at 20.1 to 20.9 dB.
     - serious
     - Measured, not only estimated: without the damping network slow_hot read
       20.33 dB. The damping recovers the 10 MHz current, which gives 18.8 dB
       on the schematic.
     - noise bench at slow_hot.
   * - R-5
     - A crossover well above 10 MHz would double the tail current or cost
       phase margin, while the 10 MHz phase still follows a crossover error.
     - serious
     - The I/Q phase is mended at the mismatched devices (R-2). The tail
       current stays at 180 uA.
     - iq_phase_spread, pm_tia and supply_current.
   * - R-6
     - A faster loop would push the fast_hot channel corner past 900 kHz.
     - serious
     - The change slows the loop (crossover 3.5 to 7.8 MHz) and Cf is
       re-aimed. The highest corner is 856 kHz, at ff, 1.32 V, -40 C with bcs
       passives.
     - filter_corner at four corners and the crossings run, which now holds
       that corner.
   * - R-7
     - The other hot crossings sat at the limit (20.5 and 20.0 dB).
     - minor
     - Rerun after the change: 18.0 and 17.8 dB.
     - crossings run (noise_figure row at each crossing).
   * - AR-1
     - After the layout of the first cut was merged, the core bench still fed
       IB_I and IB_Q, which the change replaced by IB_TIA, and the drawn core
       held the old sizes, so the core configuration could not run.
     - serious
     - The core was redrawn to the changed netlist with one IB_TIA spine from
       the axis to both channels, and the core bench draws 20 uA from it.
     - signoff/core.toml: DRC, LVS and filter_corner_core.
   * - AR-2
     - Second-stage drivers of 34/4 um cost 3 to 6 deg of TIA margin with the
       LO stopped: 59.5 deg at fast_hot and 56.3 deg at ss, 1.08 V, 85 C with
       bcs passives, where 12 mismatch samples reached 55.6 deg.
     - serious
     - The drivers are back at 17/2 um (59.0 deg at that crossing). The I/Q
       phase spread stays inside its row, since the shared reference and the
       load degeneration carry most of the gain.
     - pm_tia at four corners, and the crossings run with a 12-sample row on
       the TIA margin at that crossing.
   * - AR-3
     - The damping network raises the gain and lowers the noise figure only at
       the 10 MHz test offset: at slow_hot 17.96 against 16.00 dB and 18.82
       against 20.73 dB, while at a 1 MHz IF the gain is 19.32 against
       19.43 dB. Without it the TIA margin with the LO stopped is 51.9 deg at
       ss, 1.08 V, 85 C with bcs passives and 51.2 deg at fast_hot.
     - minor
     - Kept, because the loop needs it. The noise row is judged by the
       specification's method at the 10 MHz offset; we record that in-band
       signal to noise is 0.17 dB worse with the network.
     - pm_tia with the LO stopped, noise bench.
   * - AR-4
     - The plan's table was measured before the matching steps and with the
       estimated wire loads.
     - minor
     - Every figure is rerun on the tree that lands, with the extracted core.
     - the CI run named in the README.
   * - AR-5
     - Records still gave the first cut's ports and series resistance, and
       the highest channel corner is at ff, 1.32 V, -40 C with bcs passives,
       not at fast_hot.
     - minor
     - The README, the pending list and the crossings configuration follow
       the change.
     - crossings run.
   * - MC-1
     - The model's outputs were not inverted, while the transistors'
       transimpedance sits at 172 deg at 100 kHz.
     - minor
     - The model inverts.
     - not covered by a test.
   * - MC-2
     - Low-range noise 19 nV/rtHz at 100 kHz on the model against 70 nV/rtHz on
       the transistors' fixture, because the model scaled the high
       range's noise by the gain.
     - major
     - The fit takes the low range's noise from the low-range fixture.
     - tests/test_model_states.py.
   * - MC-3
     - With EN low the model drove its outputs to 0 V through 100 ohm; the
       transistors float at 0.17 V through about 60 kohm.
     - minor
     - 60 kohm to VSS with EN low.
     - tests/test_model_states.py.
   * - MC-4
     - Output impedance 200 ohm differential on the model against 620 ohm at
       100 kHz and 1.42 kohm at 10 MHz on the transistors.
     - minor
     - 295 ohm at each output.
     - tests/test_model_states.py.
   * - MC-5
     - The model drew 730 uA at VDD = 0 with EN high.
     - minor
     - No current below 0.7 V of supply.
     - tests/test_model_states.py.
   * - MC-6
     - The antenna is 100 ohm in every state; the transistors give S11 of -12.7
       dB in the high range and -2.8 dB in the low range.
     - major
     - None yet: needs the transformer and the range in the model.
     - expected failure in tests/test_model_states.py; pending item
       model_states.
   * - MC-7
     - With LO_0 held high the model passes a baseband tone from the antenna 92
       dB stronger than the transistors at 100 kHz.
     - minor
     - None yet: the transformer blocks it on transistors.
     - expected failure in tests/test_model_states.py; pending item
       model_states.
   * - MC-8
     - In the low range at typ, 250 kHz above the LO, the transistors read 9.36
       dB and the model 5.79 dB; at the model's P1dB (-0.04 dBm) the
       transistors are 4.2 dB into compression.
     - major
     - The model carries an IF current division fitted from the mixer and
       TIA benches (R-11). At -30 dBm it now reads 0.9 dB below the
       transistors at 250 kHz, and its P1dB (-3.08 dBm) is 1.2 dB above
       theirs (-4.31 dBm).
     - make compression at 245eb18; pending item model_compression.
   * - MC-9
     - A 1.0 V LO on a 1.2 V supply costs the model 1.58 dB of gain and the
       transistors 0.28 dB, because the model scales its mixing by the
       supply.
     - minor
     - None yet.
     - pending item model_lo_and_timing.
   * - MC-10
     - The model has no group delay (about 26 ns missing beyond 1 MHz), no load
       on the LO pins (78 to 121 fF on transistors) and no start-up
       time.
     - minor
     - None yet.
     - pending item model_lo_and_timing.
   * - R-8
     - VDD, VSS and VCMREF were pinned at the outer end of the I spine only,
       so the Q half's current ran along both 4 um Metal4 spines (8.1 ohm in
       VDD and 12.5 ohm in VSS by hand). On the schematic with that
       resistance the I minus Q transimpedance phase at 10 MHz read 3.21 deg
       with no mismatch, against the project row's +/-3 deg.
     - serious
     - Every shared pin of the core (VDD, VSS, VCMREF, IB_TIA, RF_P, RF_N)
       sits on the mixer axis, where the two halves' spines meet, and every
       I/Q pin pair is an exact mirror image. With the worked 4.0 ohm (VDD)
       and 5.5 ohm (VSS) in each half the same run reads 1.3e-8 deg.
     - tests/test_layout_pins.py on the drawn GDS, and the iq_match runs
       on the schematic in the design notes (Supply feed of the core).
   * - R-9
     - The channel corner was read only in the fixture, which holds the I
       switches on. The running receiver's corner is up to 7% lower at
       slow_hot.
     - minor
     - The in-channel record of the running receiver is kept beside the
       fixture's row. On the finished layout it reads 506 to 826 kHz over
       both ranges and the four corners, inside 480 to 900 kHz.
     - make inchannel, table in the design notes (Receiver in its channel)
       and the datasheet.
   * - R-10
     - The specification's method reads the gain 3.3 to 3.8 dB below the
       receiver's in-channel passband gain (21.27 dB at typ, 0.73 dB under
       the 22 dB ceiling), and the noise figure and the model followed the
       lower figure.
     - serious
     - The specification's method stays as the specification writes it. The
       in-channel gain, step and corner are recorded at the four corners and
       given in the datasheet beside the method's figures, each labelled
       with its method, and the datasheet says how far the in-channel gain
       would move the noise figure. The model now carries both gains (R-11).
       Lowering the TIA input impedance at the offset is a change of the
       TIA and was not made.
     - make inchannel, the conversion and noise rows, and the model bench's
       in-channel figures.
   * - R-11
     - The model's gains came from the ranges bench, which runs the
       conversion stimulus that the model is then compared with, so
       model_gain could not fail.
     - serious
     - The model bench fits every parameter from block benches (TIA .ac and
       DC transfer, the mixer with the transformer, attenuator and a network
       fitted to the TIA's input impedance, the noise fixture) and runs one
       transistor transient of its own to compare. The model carries an
       in-channel gain and an IF current division towards the offset.
     - model_gain at four corners (a prediction, 0.57 to 0.84 dB in CI), and make
       compression at two tones.
   * - R-12
     - The model could not be used as documented: a floating 100 ohm source
       gave a singular matrix, the corner cards lived under build/, and the
       datasheet lacked the in-channel gain, LO pin load, output impedance
       and start-up time.
     - serious
     - The antenna has the primary's 3.2 ohm between ANT_P and ANT_N, the
       fitted cards are committed in model/cards/ with `make cards`, and the
       datasheet gives those figures with their sources.
     - tests/test_model_card.py, which runs the README's example deck against
       the typ card.
   * - R-13
     - The core-alone filter bench takes typical bias at every corner.
     - minor
     - None needed, because the receiver's filter_corner row runs the bias
       block at each corner. The datasheet says so.
     - filter_corner at four corners.
   * - R-14
     - A clean .ci/run took 88 minutes on 8 cores against an aim of 30: the
       noise bench solved a second core in its transient, the model bench
       repeated the ranges and conversion transients, and its fault reran
       all of it.
     - serious
     - The noise bench runs its fixture and the conversion deck side by side,
       the model fits from block benches, receiver transients run at
       reltol 1e-3 where every figure moves by less than a tenth of its
       margin, and the core's configuration runs beside the receiver's.
       Nothing was cut.
     - the CI run and per-bench table in the README.
   * - R-15
     - Low-range compression depends on the tone (P1dB about -2.5 dBm at
       1 MHz against -4.6 dBm at 250 kHz on transistors), which a static
       tanh at the output cannot follow.
     - minor
     - The model's output stage limits the current it drives into its
       load, with a time constant fitted from the TIA bench at both tones,
       and p1db_low is the lower of the two tones' figures.
     - make compression at 250 kHz and 1 MHz (245eb18): the model's gain is
       within 0.8 dB of the transistors' at their P1dB at both tones, but
       its P1dB is optimistic (pending item model_compression).

   * - R-16
     - The noise figure held its row by 0.55 dB at slow_hot (19.45 dB), and a
       third of the noise was the matching resistance.
     - serious
     - A shunt across each TIA's inputs that is low at the 10 MHz offset and
       high in the channel: 90 ohm into the floating 15 pF and an NMOS
       capacitor from each side to VSS. The series resistance is unchanged.
     - Project row noise_figure_margin (at most 18.0 dB at every locked
       corner) and the crossings run.
   * - R-17
     - The gain in the channel sat 0.73 dB under the 22 dB ceiling, and no CI
       row sees the channel.
     - serious
     - The change leaves Rf and the series resistance alone, so the channel
       gain does not rise.
     - make inchannel on the finished circuit, table in the design notes.
   * - R-18
     - model_gain used 0.84 dB of its 1 dB row at slow_hot, from the mixer
       bench's schematic switches and its stand-in for the TIA above 20 MHz.
     - serious
     - Not done: the mixer bench still uses the schematic switches. The model
       refits its input network from the TIA bench, which sees the shunt, and
       the cards were regenerated on the finished circuit.
     - model_gain at four corners (0.54 to 0.69 dB in the CI run of acc5861);
       pending item model_gain_aim.
   * - R-19
     - CI sat at its 30-minute aim on the reviewer's machine, 182 CPU-minutes.
     - minor
     - The bias configuration uses one short bench; the new faults rebuild
       only the block they patch.
     - The per-bench timing table in the README: 173 CPU-minutes in the CI
       run of acc5861, 24.5 minutes with the machine shared for its first
       8 minutes.
   * - R-20
     - Standby current was 4.81 uA at fast_hot.
     - minor
     - The input shunt was moved off VDD so that it adds no gate leakage
       (AR-9). A PMOS pull-up driven by BIAS_EN holds each mirror gate (the
       TIA and CMFB IBIAS nets and CMC) at VDD with EN low, which gives
       0.687 uA at fast_hot (0.349 uA core, 0.272 uA bias, 0.067 uA decode)
       and 0.031 uA at typ on the extracted core.
     - standby_current row, tightened to 1 uA; the standby row of the
       crossings run; startup in both modes.
   * - R-21
     - The README compared wall times of two machines.
     - minor
     - Each timed run names its machine and its CPU-minutes.
     - The README's timing table.
   * - R-22
     - Halving the series resistance would take the range step to about 9 dB
       at the slow corners.
     - serious
     - The series resistance was not changed, so the step stays where it was.
     - range_step at four corners and make inchannel.
   * - R-23
     - The Miller and damping capacitors cannot be MOS devices in inversion.
     - serious
     - The Miller capacitors and the floating 15 pF stay MIM. The MOS part is
       two capacitors to VSS with the gate on the node, weakest at the cold
       corners, where the floating part holds the margin.
     - pm_tia and pm_cm at four corners and at the crossings, startup.
   * - R-24
     - Both circuit faults patched blocks that became drawn, so a
       schematic-only patch would stop at the match.
     - serious
     - Each fault patches the schematic and the layout script together and
       rebuilds the block (the start-up kick in the bias block, the
       attenuator's gate in the core).
     - The fault group of signoff/kinrx.toml.
   * - R-25
     - The bias configuration, the re-planted faults and the drawn blocks put
       CI at 33 to 36 minutes by hand. The 2 Mbps noise figure needs a
       2 Mbps conversion gain.
     - serious
     - The bias bench runs in seconds a corner beside the receiver's
       configuration. In CI the 2 Mbps mode adds only the fixture's .ac rows
       (corner and both loop margins at every corner). Its conversion gain,
       range step, I/Q balance and the noise figure referred through its own
       gain (10 kHz to 1 MHz) run at four corners in `make rate2m`. Switching
       Cf moved the 10 MHz gain by 0.01 dB at slow_hot, not the 1 dB
       expected by hand.
     - The README's timing table of the final clean run; `make rate2m`.
   * - R-26
     - A 1.5 times larger Cf would take the TIA margin towards 49 to 53 deg at
       slow_hot.
     - serious
     - Cf grew only from 28 to 30 pF, and the shunt raised the margin.
     - pm_tia at four corners and at the crossings, pm_tia_mismatch.
   * - R-27
     - The in-channel aim of 21 dB was already missed.
     - minor
     - 22 dB is the limit in the channel and 21 dB the aim.
     - make inchannel.
   * - R-28
     - Loop gain at the offset costs more than it gives.
     - minor
     - The shunt route was taken; the amplifier is unchanged.
     - noise and supply rows.
   * - R-29
     - The pair's current has little room under 0.80 mA.
     - minor
     - The pair is unchanged.
     - supply_current.
   * - AR-6
     - With the gates on VDD the candidate's switch DC current read 0.28 to
       1.30 uA over 6 samples at fast_hot, against 0.19 to 0.34 uA before.
       The four gates leaked 18.9 uA at fast_hot and lifted the input common
       mode.
     - serious
     - The gates sit on the damping nodes and the channels on VSS, with
       0.24 to 0.45 V across, so the gates leak nothing measurable.
     - supply at fast_hot with 6 samples on the built design: 0.12 to 0.90 uA
       (design notes, "Noise margin"); switch_dc_mismatch at typ in CI (0.08
       to 0.76 uA, 0.27 uA before the shunt), so the margin is smaller but the
       row holds.
   * - AR-7
     - The candidate's channel corner reached 894 kHz at ss, 1.08 V, -40 C
       with bcs passives (extracted), against 900.
     - serious
     - The MOS part is smallest at the cold corners, and Cf is 30 pF.
     - The crossings run and filter_corner_core.
   * - AR-8
     - The 300 ns conversion run has not settled, so the I/Q phase reads
       88.7 deg at slow_hot in the bench's window and 90.0 deg later.
     - minor
     - None. The specification fixes the 300 ns run; the settled figures are
       recorded beside it.
     - A 900 ns scratch run in the design notes.
   * - AR-9
     - Gate leakage with the gates on VDD set a standby floor of 1.66 uA.
     - serious
     - As AR-6.
     - standby at four corners.
   * - AR-10
     - The start-up time doubled with the gates on VDD (4.82 us at slow_cold).
     - minor
     - None; the built shunt's capacitance doubles the start-up time too
       (2.82 to 5.76 us in the CI run of acc5861), and the datasheet gives it.
     - startup start_time_us.
   * - AR-11
     - Supply ripple reached the I output at -46.9 dB differential at 100 kHz
       (worst of 12 samples), against -64.8 dB before, through the gates on
       VDD.
     - minor
     - As AR-6: the capacitors are referred to VSS.
     - The review's scratch ripple run on the built design: -60.7 dB at worst
       (design notes).
   * - AR-12
     - The noise figure falls because the method's gain at 10 MHz rises; the
       fixture's output noise rises slightly, so a figure referred through
       the channel gain gets slightly worse.
     - minor
     - The datasheet says so.
     - make inchannel.
   * - AR-13
     - The plan's input level (0.35 to 0.7 V) was wrong (0.24 to 0.45 V),
       its extracted netlist had no wiring for the new devices, and the gate
       area rose from 25,614 to 75,214 um2.
     - minor
     - The shunt was drawn and extracted. The core grew to 582,640 um2.
     - signoff/core.toml.
   * - R-30
     - Half of Cf does not double the corner, and the far node of the
       switched section floats with its DC set by leakage.
     - minor
     - 16.7 of 30 pF (56%) switch out, by an NMOS switch on the virtual-ground
       side, and an always-on long NMOS (0.15/10 um, 252 to 547 kohm) gives
       the far node its DC level. Extracted fixture corners 977 to 1,761 kHz
       in the 2 Mbps mode, 521 to 853 kHz at 1 Mbps.
     - corner_2m at every corner, the crossings' corner_2m, startup with two
       of its four cases in each mode, the fault
       tests/faults/cf_section_on_output.patch.
   * - AR-14
     - With 60% switched the 2 Mbps corner read 1,870 kHz at fast_hot and
       1,895 kHz at ss, 1.08 V, 85 C with bcs passives, against 1,800. The
       spread over corners and ranges (1.79:1) nearly fills the window
       (1.875:1), because the low range pulls 12.5% harder at 2 MHz.
     - serious
     - 13.3 pF fixed (two 66.6 um units) and 16.7 pF switched (three
       60.9 um units). The review's 15 pF fixed would put the low end at
       901 kHz, below the project row. Margins are about 2% at both ends.
     - corner_2m (extracted, 977 to 1,761 kHz) and the crossings' corner_2m
       (hand-edited extraction: 1,012 to 1,794 kHz).
   * - AR-15
     - The TIA margin with the LO stopped fell to 53.5 deg in the 2 Mbps
       mode at ss, 1.08 V, 85 C with bcs passives (60% switched), because
       the loop gain at the 2 Mbps corner is near one.
     - serious
     - Not fixed. With 13.3 pF fixed the crossing reads 55.2 deg nominal
       and 53.8 deg over 12 mismatch samples on the extracted core (56.8 and
       56.2 deg on the schematic). The corner window leaves no room for more
       fixed Cf, and a larger first-stage current in the 2 Mbps mode was not
       sized. Every locked corner holds (60.8 deg at slow_hot, extracted).
     - pm_tia_2m at four corners; the crossings' pm_tia_2m; pending item
       crossing_pm_tia_2m.
   * - AR-16
     - The noise deck swept to 997.6 kHz, so a 10 kHz to 1 MHz figure could
       not be integrated and the row would fail.
     - minor
     - The sweep runs to 2 MHz, and the noise bench takes its band from the
       rate of the corner's header.
     - noise_figure_2m in `make rate2m`; tests/test_rf.py.

Open covers
-----------

These covers stand in signoff/pending: the model's compression against the
transistors (MC-8, R-15: P1dB 0.51 dB optimistic at 250 kHz and 1.02 dB at
1 MHz), its LO law (MC-9), its gain prediction against the 0.5 dB aim (R-18),
its in-channel corner, 477 kHz in the low range at slow_cold, the 2 Mbps TIA
margin at the slow, hot crossing with bcs passives (AR-15), the 2 Mbps mode in
the channel, run at typ only, and the linearity record's missing points. The
model's antenna and held-LO path (MC-6, MC-7), its LO load and its start-up
from EN low (MC-10) are carried and tested.

CI has been timed on 8 cores only; a run on two cores is still to be made
(DR-13, R-19).
