Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who worked each case by hand. The table keeps every fault that was shown, the change that answers it, and the bench or row that now covers it. Rows and benches are those of ``signoff/huitone.toml`` and the limits it includes.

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
