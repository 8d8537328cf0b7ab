Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who worked each case by hand. Rows 14 to 23 come from a later review of the landed schematic with its wire loads (runs outside CI), rows 24 and 25 from a review of the changed plan by a reviewer given only the specification and the changes, and rows 26 and 27 from faults found later in the signed-off macro. The table keeps every fault that was shown, the change that answers it, and the bench or row that now covers it. Rows and benches are those of ``signoff/huitone.toml`` and the limits it includes.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A varactor channel DC-coupled to the tank puts vdd plus the swing against a gate at 0.1 V (1.66 V at ff_hot, band 0), and an off band switch with plates at vdd sees up to 1.77 V from gate to drain, both over the 1.65 V thin-oxide limit.
     - serious
     - Varactor channels AC-coupled through cap_cmim and biased at vvar. Off band plates are held at vplate (about 0.6 V) and on plates at vss, with no DC current in either state.
     - tuning bench, rows stress_oxide and stress_vds at every corner
   * - 2
     - With the channel at vdd the C-V transition sits at vtune = vdd - abs(Vtp), so at ff_hot a band uses under half its swing and adjacent bands leave gaps.
     - serious
     - The same AC coupling. The transition then moves only with abs(Vtp), because vvar comes from the reference current.
     - rows band_overlap, coverage_low and coverage_high
   * - 3
     - A designed top of 2.72 GHz falls to 2.52 GHz at the slow corners after the MIM spread and extraction.
     - serious
     - Coverage at tt with wire loads raised to about 2.24 to 2.80 GHz.
     - row coverage_high, on the extracted core once it is drawn
   * - 4
     - A 50 ns sleep leaves an RC one-shot charged, so no fast-charge pulse fires at the next wake-up and C_FILT recharges through R_FILT alone.
     - serious
     - An NMOS empties the one-shot capacitor while en is low. The startup bench adds sleeps of 10 ns, 150 ns and 2 us from the running state.
     - row startup (worst case of all runs)
   * - 5
     - A dead tank with en and tm high lets a CML divider run free near half its self-resonance, which counts in band and passes the part.
     - serious
     - A built-in input offset in the first divider stage. The divider bench checks every output edge against the input and runs a zero-input case with seeded noise.
     - rows divider and divider_idle, fault divider_no_offset
   * - 6
     - At ss_cold and 1.08 V a minimum-length transmission gate barely conducts with filt near 0.6 V, so the last 0.1 V settles through R_FILT.
     - serious
     - S_FC devices of L = 1 um. The startup bench prints the filt error when S_FC opens.
     - rows startup and startup_filt_error
   * - 7
     - At 100 kOhm the filter resistor's own noise at 1 MHz exceeds the diode noise that it filters.
     - moderate
     - R_FILT of 1 MOhm (rhigh). The varactor feeds follow the same rule.
     - phasenoise bench (stretch), not built yet and listed as pending
   * - 8
     - The tank reaches 2.14 to 2.88 GHz over the corners, beyond the 2.2 to 2.7 GHz that the divider was designed for.
     - moderate
     - Divider designed for 2.1 to 2.9 GHz. LFSR timed at 725 MHz.
     - row divider_reach, flow slack once the flow runs
   * - 9
     - A buffer common mode fixed at 0.7 V leaves its tail in triode at ss_hot and ss_cold, and a divider clock pair fed at the buffer's output common mode has 0.1 V at ss_cold.
     - moderate
     - Buffer common mode from a replica of the pair on a replica of its tail. Divider clock AC-coupled at its own common mode.
     - row buffer_swing at ss_hot and ss_cold, divider rows at ss_cold
   * - 10
     - The nominal setting (band 1, vtune 0.55 V) was in no tuning run.
     - moderate
     - A ninth tuning setting at the nominal point. osc_points counts the eight band ends only.
     - row function_typical
   * - 11
     - About 13 us of whole-macro oscillation over all corners at 4 ps steps could pass the CI time.
     - moderate
     - Cost per step measured on the first whole-macro run. Startup runs on envelope steps with a 50 ps ceiling through the quiet sleep.
     - CI wall time, recorded in the README
   * - 12
     - One vvar port cannot feed two varactor channels that swing in antiphase. With the 1 MOhm feeds in the core instead, each channel of about 5 pF takes 5 us to recover after a long sleep, and the frequency is off by most of a band at 0.5 us while the amplitude row passes.
     - serious
     - Separate vvar_p and vvar_n ports. The feeds and their fast-charge bypass sit in the bias block, and the bypass charges both channels from a boosted copy of vvar through 5 kOhm. The startup bench measures the frequency error at 0.5 us.
     - row startup_freq_error
   * - 13
     - With en and tm raised together, a gate that opens 4 tclk cycles after tm sees no valid clock for the first 90 ns or more at ss_cold, and about 55 of 245 counts are lost.
     - serious
     - The counter waits 24 tclk cycles (600 ns) after tm. en must rise no later than tm. The count bench raises both together.
     - row count at every corner
   * - 14
     - At the passives crossing (mos ss, res and cap bcs, 1.08 V, 85 C) vvar, 10 uA into rhigh, fell to 0.49 V against 0.93 V at ss_cold, because it did not follow the PMOS threshold. The varactor hardly inverted at vtune 0.1 V, band 3 reached only 2.358 GHz (limit 2.35) and bands 2 and 3 left a 22 MHz gap.
     - serious
     - vvar comes from a PMOS source follower that replicates the varactor (l 0.5 um, well on vdd) at its mid-curve current density, driven from 0.38 V of rppd, so the C-V midpoint sits at vtune 0.40 to 0.42 V at every corner. vvar_boost is a wider copy of the same follower.
     - tuning bench at every corner; the crossings (``make crossings``)
   * - 15
     - With 40 fF of wire and eleven clock pins on divclk, ss_hot, 2.7 GHz and 0.4 V peak differential input, divclk swung only 0.02 to 0.73 V and the edge check found 16 errors. Neither bench carried that load.
     - serious
     - Two opposite-phase converter pairs squared by cross-coupled inverters, and a 10u/5u output driver. The divider bench carries the wire and the pins, the macro a 37.4 fF capacitor beside the count bridge.
     - rows divider, divider_reach, divider_duty and divider_swing
   * - 16
     - cs held 0.19 to 0.22 pF and the tail resonated at 5.8 to 6.3 GHz at tt, above every 2f0 in band, and cs swung only 37 to 109 mV at 2f0.
     - serious
     - A 0.25 pF MIM at cs and L_TAIL of 2.65 nH, set from an .ac of cs on the extracted core.
     - row tail_tuned (tuning.tail_ratio within 0.9 to 1.1 at every corner)
   * - 17
     - The S_FC dummy's gate sat at vdd while S_FC was open and tunnelled several nA into filt at ff_hot, so filt settled 4 mV above tdiode. The row compared filt with tdiode and passed, while filt was 6 to 7 mV short of its own settled value when S_FC opened and the amplitude 5.6% low at 0.5 us.
     - serious
     - The dummy is removed. S_FC opens on slow ramps of both gates towards tdiode, so its channel charge returns to tdiode. The filt error is judged against filt's own settled value, and the fastcharge bench prints the gate leakage on filt as a share of the tail current.
     - rows startup_filt_error and the fastcharge rows
   * - 18
     - At ff, 85 C and 1.08 V the one-shot lasted 251 ns, because its threshold followed vdd/2, and the frequency 0.5 us after enable was 14.2 MHz off (limit 10 MHz).
     - serious
     - The one-shot ends when its ramp reaches the gate voltage of an NMOS at the current density of M_TD, which is what C_FILT is charged to, so its length follows the charge time at any vdd.
     - fastcharge bench, with the supply crossings as rows (``at = {vdd = ...}``)
   * - 19
     - The filt creep lasted 13 to 20 us, and at ff_hot, band 0, the bypass PMOS's drain-to-well junction was forward-biased on every peak, so the channel mean fell about 3 mV/us. No 40 ns window saw either.
     - serious
     - The bypass switch's well is on vdd. ``make drift`` runs the macro for 10 us at ff_hot and ss_cold and compares amplitude and frequency at 40 ns, 0.5 us and the end.
     - ``make drift``, recorded in the README
   * - 20
     - CI took about 300 CPU minutes, which would pass the 2-hour limit on a 2-core machine, and each start-up process held about 4 GB.
     - serious
     - ``.save`` of only the vectors read, tank noise in 200 ps steps, trap in the start-up and count decks, ``xtrtol=7`` in the count deck, and a merged extracted core netlist.
     - CI CPU total, recorded in the README
   * - 21
     - Power-down read 1.94 uA at ff_hot, about 0.97 uA of it from the coupling MIMs while the varactor channels discharged after en fell.
     - moderate
     - The vvar replica's drain opens in power-down, so the channels hold their charge, and the bias legs are stacked. The divider's second stage and converter sit on den-gated feet.
     - row powerdown (every reading of the bench)
   * - 22
     - Two scripts carried their own wrdata readers and crossing finders beside ``scripts/waveform.py``.
     - minor
     - One reader serves every script.
     - the scripts' tests
   * - 23
     - At ss, -40 C and 1.32 V the second stage's 48 um clock pairs kicked the first stage through the coupling capacitors, and the divider made 6 errors at 2.9 GHz.
     - serious
     - 24 um clock pairs in the second stage.
     - ``make crossings``
   * - 24
     - Changed-plan review, one run of the divider alone at ss_hot, 2.7 GHz, started from power-on with 0.38 V peak differential at its pins (0.4 V behind the buffer's 200 ohm loads): the divider stayed stalled for 40 ns and held divclk high. At 0.46 V it divided. The divider bench, which starts from a 20 mV kick, divides at 0.4 V.
     - moderate
     - No netlist change: the divider was not held by its offset but waited for its clock common modes, which charge through 26 kOhm feeds from idiv after tm rises. In a 400 ns run of the same case it divided from 74 ns, and with the present netlist it starts 37 to 80 ns after tm over the corners, well before the counter's gate opens 600 ns after tm. A stalled divider picked up a 0.38 V clock within 3.6 ns in 20 of 20 mismatch samples.
     - row divider_start (from power-on at 0.38 V, 2.7 GHz, ss_hot and ss_cold)
   * - 25
     - Changed-plan review, the bias block alone at ss_cold with the core's loads: the one-shot lasted 489 ns and ended 498 ns after enable, level with the 0.5 us start-up deadline, although filt was within 5 mV of tdiode 161 ns after enable. c_os over 5 uA gives 0.89 us/V against 0.20 us/V for C_FILT over 100 uA, and the comparator trips at 0.521 V against tdiode at 0.468 V.
     - minor
     - The comparator runs at four times m_td's density, so the pulse lengthens where m_td's gm is lowest, with c_os of 2.4 pF, a 60 um S_FC NMOS and twice the channel boost. The pulse ends 206 to 340 ns after enable over the corners and crossings, with a margin of at least 1.27.
     - rows fastcharge_margin (with its supply crossings), startup and startup_freq_error
   * - 26
     - With vtune held at RF, the varactor gates lost the channels' 2f0 ripple, and the model was 1.87% off at tt.
     - serious
     - R_TUNE (290 Ohm) isolates the gates from the pin. Benches hold the pin with 10 pF.
     - row model
   * - 27
     - The counter's cells on vddd were never counted: the macro drew 2.13 uA in power-down at ff_hot.
     - serious
     - Clock tree of sg13g2_buf_1, unbuffered ports, shift register without enable.
     - row powerdown_macro

A second review of the changed plan, again by a reviewer given only the specification and the changes (the one-shot at four times m_td's density with its squared edge and late boost cut, the 60 um S_FC NMOS, R_FILT of rppd, and the divider's wider first-stage pairs), showed no fault. It ran the fastcharge bench at every corner and crossing (lowest margin 1.27 at ff_hot and 1.08 V), a bias deck of its own for sleeps of 10 and 150 ns and for en falling mid-pulse at ff_hot and 1.08 V and at ss_cold (full pulses, filt within 0.9 mV and the channels within 2.6 mV of settled), the startup bench at ss_cold (settling at most 193 ns), and the divider at ss_hot up to 3.3 GHz with 20 mismatch samples (0 errors). Two side effects break no row and are recorded: the boost's cut kicks vvar down by 57 mV for about 50 ns at ff_hot and 1.08 V, which moves the channels by under 1 mV through their 1 MOhm feeds, and at mos ff with res and cap wcs, -40 C the settled channels sit 7 mV under vvar from varactor gate leakage at vtune 0.1 V, so they relax by that much over about 9 us after each pulse.
