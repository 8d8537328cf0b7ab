# Design notes

Each entry is a failure met while designing, with its cause and its fix. Figures are from the schematic with wire-load estimates, run through `signoff sim` at the corner named.

## Core and tank

- **Tail off after a `uic` start.** A first core run with `uic` started every node at 0 V except the tank, so filt and the tail current were zero and nothing oscillated. Benches start from the operating point with `.ic` on the tank instead.
- **Bands barely overlapped.** With vvar lowered to 0.75 V the varactor of 140 um swung each band by only 150 MHz, and adjacent bands overlapped by 14 to 21 MHz at tt. The varactor was widened to 200 um and the band unit trimmed to 0.42 pF, which gives overlaps of 87 to 97 MHz at tt over 2.23 to 2.81 GHz.
- **Over the VDS range and short of coverage at ff_hot.** With 5 mA in the tail the pair's drain-source peak reached 1.61 V at ff_hot, band 0 (tuning bench, limit 1.5 V), and the band went up by 7% at the bottom, so the lowest frequency there was 2.397 GHz against the specification's 2.35 GHz. The tail is now 4 mA (mirror 1:40), the varactor 240 um with 6.7 pF coupling and the band unit 0.49 pF. At ss_hot and ff_hot the tuning bench then gave 2.066 to 2.731 GHz and 2.329 to 2.957 GHz, overlaps of at least 46 MHz, and a VDS peak of 1.37 V.
- **Nominal setting above the band.** At tt the nominal setting (band 1, vtune 0.55 V) ran at 2.578 GHz against a limit of 2.55 GHz, because the varactor's transition sits near vtune = 0.4 V and 0.55 V is high in band 1. C_FIX was raised by 0.08 pF differential, which lowers every setting by about 2%.
- **Tail mirror leaking in power-down.** With its gate at vss, the 600 um M_TAIL leaked 11.6 uA at ff_hot (power-down operating point), six times the specification's 2 uA for the whole macro. Power-down switches now sit under M_TAIL and M_TD in the same 1:40 ratio, driven by tail_en from the bias block. The stack of two off devices leaks 0.23 uA at ff_hot, and the switch drops about 10 mV at 4 mA.
- **Fast-charge pulse too short at ff_hot.** The RC one-shot gave about 300 ns at tt but 175 ns at ff_hot, where rhigh, the MIM and the inverter threshold all shorten it. The channels were 40 mV short when it ended, and the frequency at 0.5 us was 10.07 MHz off at band 3 (startup bench, ff_hot, limit 10 MHz). A longer RC (380 kOhm) gave 273 ns at ff_hot but more than 555 ns at ss_cold, where the pulse outlasted the run. The one-shot now charges 3.3 pF from a 5 uA mirror of the reference, so its length follows the reference current and vdd/2 instead of rhigh. It measured 315 ns at tt, 340 ns at ss_hot and 351 ns at ss_cold.
- **Charge kick on filt.** When S_FC opened at ff_hot, the NMOS of the transmission gate left its channel charge on C_FILT and pulled filt 6 to 7 mV below tdiode (limit 5 mV). A half-size NMOS dummy on filt, driven by fcb, takes that charge back, and the error is now at most 1.74 mV (ff_hot).
- **Amplitude creeping at band 0.** At ff_hot, band 0 the amplitude was still rising 475 ns after enable with filt settled. The off band plates charged from the 10 uA vplate leg through 118 kOhm, and a plate left low lets the tank swing forward-bias its switch's junctions. vplate is now 50 uA into 12 kOhm, and the plate resistors are 40 kOhm. The band 0 wake-up at ff_hot then settles within 288 ns, and the frequency error at 0.5 us is at most 8.8 MHz over the corners (startup bench, ss_hot).

- **Tail filter above 2f0.** With an 8 um MIM at cs and 3.5 nH, cs held 0.19 to 0.22 pF and the tail resonated at 5.8 to 6.3 GHz at tt, above every 2f0 in band (4.7 to 5.1 GHz), so cs swung only 37 to 109 mV at 2f0. The MIM at cs is now 0.25 pF, which outweighs the pair's own source capacitance, and L_TAIL is 2.8 nH. The tuning bench's .ac of cs (tank nodes held to vdd, so that the coil's common-mode inductance behind the pair's gates stays out) puts the resonance at 5.054 GHz at tt and 5.247 GHz at ff_hot, 0.997 and 0.980 of twice the nominal frequency (schematic).

- **Tank following the vtune driver at RF.** Every whole-macro bench drove vtune through 1 kOhm with nothing at the pin, so the varactor gates rode the common-mode ripple that the channels carry at twice the oscillation frequency, and the model was compared with that case (0.43% at tt). With the pin held at RF, as a loop filter holds it, the model bench at tt read 1.87% (band 0, vtune 0.55 V: model 2.6038 GHz, transistors 2.5560 GHz with 10 pF at the pin). Scratch runs at tt, band 0, vtune 0.55 V on the extracted core gave 2.5475 GHz and 0.722 V peak differential with the pin on a voltage source against 2.6074 GHz and 0.918 V behind 1 kOhm alone. Two fixes were weighed. An on-chip capacitor at vtune would hold the gates at every drive, but leaves the lower amplitude and a model that must follow the ripple. A resistor of the core's own between the pin and the gates lets them ride the ripple whatever drives the pin: 200, 300 and 500 Ohm kept bands 0 and 3 within 0.1% of the floating case from a voltage source to 1 kOhm at the pin, and cost 2 to 4%, 1 to 2% and under 1% of the floating amplitude. R_TUNE is rppd of 2 x 2 um, 290 Ohm at tt, carries no DC current beyond the varactors' gate leakage, and adds 2.2 nV/rtHz on the varactor control and moves the phase-noise estimate from -122.1 to -120.4 dBc/Hz. The model, whose varactor branch never held the gate, is then within 0.43% at tt with 10 pF at the pin. Its varactor deck had driven one channel alone, which behind R_TUNE no longer leaves the gates at an AC ground (2.91% and a band spread of 199 fF in the fit), so both channels are now driven in opposite phase.

- **Band fault no longer caught.** With the vvar replica the varactor swings each band further, and adjacent bands overlap by 135 MHz and more (run F), so a band unit's switch gate tied to band0 instead of band1 left no gap, and band_overlap passed with that fault. The row band_step now holds the smallest fall in frequency from one code to the next at equal vtune at 50 MHz or more. With the fault it read -132 MHz at tt (tuning bench on the patched copy with its core extracted again), since code 1 then switches in two units and code 2 one.

## Layout

- **Band top short after extraction.** On the extracted core the macro's highest frequency was 2.584 GHz at ss_hot (tuning bench), against an aim of 2.60 GHz, because the layout adds about 92 fF of wiring per tank node and the finger fringe. The C_FIX halves went from 20.7 to 20.4 um (-43 fF differential), which gave 2.613 GHz at ss_hot and a lowest frequency of 2.288 GHz at ff_hot.
- **Extracted core too slow.** Magic's netlist has every finger as a device (411 against 14), and the core bench took 83 s against 8 s on the schematic; the macro's tuning bench took 654 s at tt against 149 s. The merged netlist (`make extract`) takes 8 s and 175 to 190 s.

- **Bias NMOS tied only through the substrate.** LVS refused the band units' bias NMOS sources, which reached vss only through their ties. A Metal4 vss trunk from the pair's ties, joined on metal to the switch row's vss bus past the cs MIM, now feeds them.
- **Spaces beside wide lines.** Dummy gate straps (0.31 um) sat 0.21 um from 2 um drain buses, and a plate stack sat 0.21 um from a switch gate strap. The kit's deck did not flag the first (M1.e over a 2.6 um run); the project's own wide-metal check did. Bus offsets are now 0.22 um and the stack moved by 0.1 um.
- **Tank top metal over the other node's strap.** A TopMetal1 bar over the opposite C_FIX strap gave 18.9 fF between the tank nodes. It was cut back to short links, which leaves 14.3 fF, of which 8 fF is the C_FIX plates' own edge capacitance.
- **Two layout builds at once.** In run L (commit 8df8071) the two faults with the band-switch patch rebuilt the layout at the same time, and one build stopped because a module file of the kit's PCell library had vanished. The library writes its preprocessed modules into the temp folder under fixed names and deletes them after loading, so the builds deleted each other's. Each layout build now has a temp folder of its own under build/layout.

## Buffer

- **Swing short at ss_hot.** With the smaller tank swing of a 4 mA tail, the buffer at 2.5 mA gave 391 mV peak differential at ss_hot, band 3 (limit 400 mV). The buffer now runs at 3 mA (tail 1:30) with 200 ohm loads.
- **Buffer leaking in power-down.** The buffer tail leaked 0.76 uA at ff_hot, because icm_buf sat at 0.12 V with the replica off. An NMOS now pulls icm_buf to vss in power-down, and the pair and tail leak as a stack, 0.11 uA.

## Bias and fast charge

- **PMOS mirror without headroom.** Mirror units of 4u x 1u ran at about 0.56 V of overdrive, which leaves no room at 1.08 V for a leg into tdiode or vvar. The unit is now 20u x 0.5u, about 0.2 V of overdrive.
- **vvar too high for its mirror.** At 0.9 V the vvar leg had 0.18 V across its PMOS at 1.08 V. vvar is now 0.75 V (10 uA into 75 kOhm), and the varactor transition moved down to match.
- **Varactor channels not restored at wake-up.** The 10 uA vvar leg had to charge both channels (about 5 pF each) through the bypass switches and reached only 0.15 V after 800 ns. A boosted copy of vvar, 20 times the current into a twentieth of the resistance, now charges the channels during the fast-charge pulse.
- **vvar pulled down when the boost opened.** Switching a boost resistor onto vvar itself made vvar drop by about 0.1 V when its NMOS switch opened, because the resistor's own capacitance had to be charged from vvar. The boost now drives a node of its own (vvar_boost), and vvar is never switched.
- **Bypass switch loading the tank.** A bare 10 um PMOS bypass loaded each tank node through the coupling capacitor, so the amplitude jumped by 13% when the fast-charge pulse ended, and its unequal conduction over the channel swing left the channel mean 90 mV low. A 5 kOhm rhigh in series with a smaller switch keeps the loading near 2% and the switch's nonlinearity out of the channel bias.
- **Bypass switch nearly off.** With the coupling raised to 6.7 pF the channels charged at 20 uA, because the bypass PMOS with its well on vdd had a threshold that left it nearly off at 0.75 V. With its well on vvar_boost instead, the drain junction emptied the channels once the boost stopped (0.72 V down to 0.61 V in 75 ns). The well now sits on vvar, the boost is 40 times the vvar current into a fortieth of its resistance, and the series resistor is 2.5 kOhm. At tt the channels then reach 0.737 V by the end of the pulse, against 0.75 V for vvar.

- **Varactor transition following rhigh.** vvar was 10 uA into 75 kOhm of rhigh, so it ran from 0.49 V (mos ss, res and cap bcs, 85 C) to 0.93 V (ss_cold), and the varactor's C-V midpoint moved from vtune 0.06 V to 0.45 V. At the passives crossing band 3 reached only 2.358 GHz and bands 2 and 3 left a 22 MHz gap. vvar now comes from a source follower that replicates the varactor PMOS (l 0.5 um, well on vdd) at 0.3 uA/um, driven from 0.38 V (50 uA into rppd), so the midpoint sits at vtune 0.40 to 0.42 V at every corner. A higher midpoint is limited by the vvar leg's headroom at ss_cold and 1.08 V (vvar 0.90 V).
- **Gate leakage of the charge dummy on filt.** The S_FC dummy had its gate on fcb, at vdd whenever S_FC was open, and tunnelled about 8 nA into filt at ff_hot, so filt settled 4 mV above tdiode and was 6 to 7 mV short of its settled value when S_FC opened. The dummy is gone, filt's power-down pull-down is two devices in series, and S_FC opens on 400 kOhm ramps of both gates towards tdiode, so the channel charge returns to tdiode with the gate charge. filt then lies 0.31 to 0.84 mV from its settled value after the pulse (fastcharge bench, schematic, every corner and crossing), and the leakage into filt moves the tail current by 0.32% at ff_hot.
- **One-shot following vdd.** The one-shot ended when its ramp crossed an inverter threshold near vdd/2, so at ff, 85 C and 1.08 V it lasted 251 ns and the channels were not restored (14.2 MHz off at 0.5 us). It now ends when the ramp reaches the gate voltage of an NMOS at the current density of m_td, which is what c_filt is charged to: 248 ns at ff_hot and 262 ns at 1.08 V, 1.38 to 1.71 times the charge time over the corners and crossings (fastcharge bench, schematic).
- **Channels discharging through power-down.** With vvar pulled down in power-down, the channels discharged through the 1 MOhm feeds for microseconds, and their coupling MIMs drew about 0.97 uA from vdd 2 us after en fell (ff_hot). The vvar follower's drain now opens in power-down, so vvar and the channels hold their charge. The mirror legs, the comparator and the filt pull-down were stacked or held, which brings the bias block's share of the static current at ff_hot to 0.10 uA.
- **Trap stopped by a voltage-source trrandom.** With the tank noise as a trrandom voltage source into a B source, every start-up run from power-down stopped at its first noise sample with 'timestep too small', with gear as well. A trrandom current into 1 ohm works.
- **Bypass junction rectifying the channel swing.** With the bypass switch's well on vvar, its drain junction was forward-biased on every peak of the channel swing at ff_hot, band 0, and the channel mean fell about 3 mV/us. The well is now on vdd, and with vvar at 0.73 to 0.96 V the switch still conducts.
- **Fast-charge pulse level with the start-up deadline.** The one-shot tripped at the gate voltage of an NMOS at m_td's density. That voltage is highest at ss_cold, but the last millivolts of the charge follow 1/gm of m_td, which is lowest at the hot corners, so a pulse just long enough at ff_hot and 1.08 V (margin 1.27) lasted 448 ns at ss_cold and ended level with the 0.5 us deadline. The comparator now runs at four times m_td's density with c_os of 40 x 40 um, the S_FC NMOS is 60 um and the channel boost twice as strong. The pulse ends 206 to 340 ns after enable over the corners and crossings, with a margin of at least 1.27 (fastcharge bench, schematic bias, ff_hot at 1.08 V).
- **Gate current of the tail mirror through rhigh.** At mos ff with res and cap wcs, 1.32 V and -40 C, 0.49 nA of m_tail gate current ran through an R_FILT of rhigh at 1.63 MOhm and moved the tail current by 1.007% (every other device on filt leaks under 3 pA there). R_FILT is now 1.125 MOhm of rppd at tt, 1.00 to 1.25 MOhm over the corners, which gives 0.755% there and 0.18% at ff_hot (fastcharge bench, crossings configuration).
- **Channels pulled down as the pulse ended.** The bypass switches and the boost source shared one slow boostb edge, about 10 ns, so vvar_boost fell while the switches still conducted, and the channels were left about 17 mV under vvar at ff_hot, band 0. They then relaxed through the 1 MOhm feeds over the 10 us drift window, which read 6.2 MHz on the older netlist. The edge is now squared by three inverters and the boost is cut one stage later. A band 0 deck cut from the drift bench then read 1.62 MHz of frequency drift at ff_hot and 0.39% of amplitude drift at ss_cold, where the older netlist read 1.62% because the pulse ended about 455 ns after enable and the 0.5 us reading fell on the step as the bypass opened. At ff_hot the channels still creep up 16 mV over the 10 us, because with the tank running their mean settles about 20 mV above vvar, and the rectifying path is not found yet.

## Benches

- **Save lists lost at reset.** The start-up, drift, fast-charge and power-down decks gave their `save` inside the control block and then ran `reset` before each analysis, and `reset` drops such a list, so every vector was kept. A 10 us drift run held 9.5 to 12.5 GB and two of them were killed by the kernel for lack of memory. The lists are now `.save` cards, which outlast a reset. At tt the power-down bench's CPU time did not change (56 and 58 s), so this cures the memory and not the cost.

- **Start-up from round-off.** At ss_cold the tank did not start at band 3 within 560 ns of enable, and at band 0 only after 340 ns, although filt had settled by 200 ns. The 1 mV on the tank had died away while the tail current was still off, and a noiseless transient has nothing else to grow from. The startup and count benches now carry a seeded gaussian noise current across the tank, about 10 pA/rtHz, and ss_cold then settles within 197 ns.
- **Filter error read during the switch's kick.** Read at the instant the fast-charge pulse falls, |tdiode - filt| was 64 mV at tt, because the opening switch kicks the small tdiode node while C_FILT hardly moves. The error is now read 20 ns later, once tdiode has recovered, which gives 3.0 mV at tt and 1.1 mV at ss_cold.

- **A breakpoint at every noise sample.** The trrandom tank noise of the startup bench put a breakpoint every 200 ps, at which ngspice cuts the step to a tenth and climbs back, so the 2 us sleep, with the tank dead, took about 45,000 of the 79,500 time points of its run at tt. The noise is now a sum of 180 sines at seeded random frequencies and phases between 1.6 and 3.4 GHz with the same density, written by `scripts/tank_noise.py`. On three of the wake-ups at tt the run took 185 s against 268 s, and the settling time moved from 144 to 143 ns. In the count bench the same change saved nothing (599 against 602 s), because the divider's edges set its step, so that bench keeps trrandom.
- **A large `.ic` moved the frequency.** A 0.25 V differential `.ic` on the tank charged the varactors' coupling MIMs and left the channels about 0.2 V off vvar for microseconds, so a 16 ns sweep run read 2.156 GHz against 2.018 GHz at ss_cold, band 3, vtune 0.1 V. The sweep deck now kicks the tank with 1.5 pC from the operating point and reads 2.025 GHz.
- **A `.save` card starved `.ac` and `.noise`.** In the phasenoise deck a `.save` of the tank nodes also held for the `.ac` and `.noise` runs, which then had no v(cs) and no noise vectors. The deck saves before each transient and resets afterwards.
- **Noise counted twice.** ngspice lists each device's total noise and then its generators under the same name with a suffix, so a sum over every `onoise_` vector doubles it. The phasenoise script keeps only the totals.
- **Tail noise conversion low by 16/9.** The 1/pi^2 conversion of tail noise at 2f0 leaves out the lower sideband that the pair's third harmonic folds in. The estimate uses the commutation coefficient c2 of the pair's switching instead.

- **Growth from noise under-resolved.** With the multisine nothing cut the step while the tank was still small, so the step grew to the 200 ps cap, under three points a cycle, and the growth from noise came out late: 255 to 271 ns at ss_hot in run I against 196 ns with trrandom in run H, whose breakpoints had kept the step short. Five tone sets, at 10 and 1 MHz spacing, gave 254 to 277 ns, and a 50 ps cap gave 195.7 ns at the cost of the sleeps. A sine on a dummy node, gated by en, now paces the step as the running tank will, and the startup bench reads 195.9 ns at ss_hot.
- **Divider runs that ended on a noise sample.** In run I (commit b88c17e) four of the 80 divider_mismatch runs at 2.2 GHz stopped with a time step too small at 40 ns, their last point, where the window of 88 input cycles ends exactly on the 50 ps grid of the noise sources. The new clock-tree buffer on divclk switched there. The run now ends 13 ps past the window, and the 40 samples at 2.2 GHz at ss_hot and ff_hot gave no error.

## Counter logic

- **LFSR never seeded in d_cosim.** tm is low from time zero, and Verilator fires an asynchronous reset only on an edge, so with divclk idle during reset the LFSR stayed at 0 and shifted out zeros. The library is built with `--x-initial-edge`, and the cosim test starts divclk 250 ns after tm rises so that this case stays covered.
- **Library without a name.** vlnggen names its library after the first `.v` file it is given, so SystemVerilog sources gave a bare `.so`. `mk/cosim.mk` renames it.
- **A one-bit read slip that hides.** Reading tdo one bit late gives the LFSR's previous state whenever its top bit is 0, which is only one count off. The decoder's tests for the sampling edge use a count of 241, where the slip lands far away.

- **Pin beside the power ring.** With the flow's default core margin of 17.5 um, a via stack of the outer ring sat within 0.3 um of divclk's Metal3 pin on the die edge, and detailed routing stalled on one spacing violation through more than 20 repair passes. A margin of 20 um gave 0 violations after four passes.
- **`$isunknown` in Icarus 13.** `$isunknown` of a concatenation returned 1 with every bit known, so the first reset test counted every sample as unknown. The test compares each output with 0 and 1 instead, and a copy that leaves tdo without reset reads 15 unknowns.
- **Event blocks at time zero in Verilator.** With `--x-initial-edge` an `always @(event)` block runs once at time zero, which gave a failed check before any count. The checks wait on the event inside `initial forever` loops.

- **Counter's leakage left out of the power-down current.** The powerdown bench ran the analog blocks on vdd alone and the counter in d_cosim, which draws nothing from vddd, so its cells were never counted. With the routed counter's 133 cells on transistors the macro drew 2.13 uA at ff_hot (vdd 0.896 uA 2 us after en fell, vddd 1.233 uA with tclk low) against 2 uA. Of the vddd share, the 32 sg13g2_dfrbpq_1 leaked 0.63 uA, the eight sg13g2_buf_4 of the clock tree 0.17 uA and the 17 sg13g2_mux2_1 0.17 uA. A clock tree of sg13g2_buf_1, no port buffers and a shift register without its enable (which cost one mux2 a bit) leave 120 cells and 1.003 uA, and the macro 1.899 uA at ff_hot, with setup and hold slack of 0.212 and 0.130 ns. A clock tree of sg13g2_buf_2 left 1.044 uA. The largest share left on vdd is the divider's first stage, 0.21 uA at ff_hot through its clock pairs at 1.1 V drain to source, because its tails have no foot (see the divider's foot below).
- **Power-down runs too slow with the counter's cells.** With 6,107 equations the default sparse solver spent 118 ms on each of about 1,600 factorizations of an operating point at ss_cold, so one run took 4.3 minutes. The bench runs on KLU (0.6 ms a factorization, 31 s a run), reads the operating-point cases after a 40 ns transient, and starts the after-enable cases from the enabled operating point without kicking the tank, whose picosecond steps took a run at ff_hot past ten minutes. Without the kick the vdd current 2 us after en falls read 0.8960 uA at ff_hot, band 0, against 0.8957 uA with the tank running at 0.98 V before en fell. The four corners took 9.7 CPU minutes.

## Divider

- **Latches that never resolved.** From the symmetric operating point the latches never left balance, because clock noise is common to both data halves. The bench gives both stages a 20 mV `.ic` kick, as a real part's mismatch would. A 300 mV kick was tried first and charged the second stage's coupling capacitors, which upset it for several ns.
- **Latch loop gain under 1.** With 1 kOhm loads and 4 um pairs the loop gain was about 0.9 and the latches settled to balance. About 0.5 V of swing and wider pairs give gm R of about 2.
- **No headroom for the three-level stack at ss_cold.** A variant without tails ran free at 3.3 GHz even with the offset and was dropped. The tails and clock pairs are wide and in moderate inversion, and the clock common mode comes from a resistor string above the idiv diode; the tail node sits at about 0.11 V at ss_cold.
- **Offset too small to stall.** A 100 mV offset steers only 83% of the tail with 0.13 um clock devices, so a stalled divider kept a small limit cycle. The offset is 120 mV, and the master's hold pair is three quarters of the slave's.
- **Second stage running free.** Being AC-coupled, the second stage needs an offset of its own once the first stalls. 50 mV still ran free at 360 MHz and 200 mV broke division at 2.9 GHz. It has 70 mV and a 1:3 hold ratio from master to slave.
- **Clock swing lost at 2.9 GHz.** Behind 200 ohm the 0.4 V source gave only 0.27 V at the clock gates. The input coupling is now 1 pF.
- **Slave that stopped tracking.** A slave hold pair wider than its track pair stopped tracking in the shallow clock phase under mismatch at tt, 2.7 GHz (2 of 20 samples). Slave hold and track are now equal (8 um).
- **Converter low level near the inverter threshold.** The converter's low level of 0.3 to 0.6 V was close to the next inverter's threshold. A strong-PMOS first inverter (threshold 0.58 to 0.8 V) and an unequal pair (3 and 5 um), which pulls conv low when the second stage rests balanced, fix it.
- **Converter current when off.** 0.4 mA flowed through the converter pair with den low, between a pulled-up mirror node and a pulled-down output. Both are now pulled up, and a den-gated device under the converter tail leaves 0.43 uA at ff_hot.
- **Divided clock short of the counter's threshold.** Under 40 fF of wire and eleven 3.4 fF clock pins, the 1u/0.5u output inverter swung divclk only from 0.02 to 0.73 V at ss_hot, 2.7 GHz (16 errors, duty 22 to 24%). The single converter alone gave 38% duty with a larger driver. Two opposite-phase converter pairs squared by cross-coupled inverters and a 10u/5u driver now give a full swing with a duty error of at most 3.7% (divider bench, schematic core, every corner).
- **First stage upset at ss, -40 C, 1.32 V.** Between 2.85 and 3.0 GHz the 48 um clock pairs of the second stage kicked the first stage through the coupling capacitors (6 errors at 2.9 GHz). With 24 um pairs both supply crossings give 0 errors from 2.1 to 2.9 GHz.
- **Idle edges under mismatch.** Equal converter pairs left divclk near mid-rail when a stalled divider rested balanced, and a 40 mV limit cycle of the first stage at ss_cold toggled the second stage at its 70 mV offset. Unequal pairs (3 and 5 um) and a 95 mV second-stage offset gave 0 edges in 60 samples at ss_cold, ss_hot and ff_hot.
- **Foot under the first stage.** A den-gated foot under every tail cut the divider's leakage at ff_hot from 0.43 to 0.18 uA, but the first stage then fell into a state that does not divide at ss_hot, 2.2 GHz, in 3 of 20 samples. Only the second stage and the converter have feet, which gives 0.34 uA.
- **First stage resting balanced under mismatch.** In one mismatch sample at ss_hot, 2.2 GHz (seed 11), the first stage settled balanced after the kick, its outputs within 40 mV of each other near 0.81 V, and never divided (16 errors, run F). At that balance the 8 um track and hold pairs need about 0.66 V of gate voltage, which leaves the tails at 0.13 V against a saturation voltage of 0.18 V (411 uA), and the latch could not leave the balanced state within its 227 ps hold phase. Two attempts failed: a den-gated foot under the first stage (3 of 20 samples failed) and every tail and the diode at half the density (vbn and the clock common mode fell 54 mV, the tails gained nothing, and the sample failed again at 0.3 V). With 12 um track pairs and 12 and 9 um hold pairs, the gain at the same current clears it: 0 of 80 mismatch runs fail at ss_hot and ff_hot, 2.2 and 2.7 GHz, and at 0.3 V, ss_hot, 2.2 GHz 0 of 11 seeds fail against 10 of 11 before (divider bench, schematic divider, extracted core).
- **Idle first stage cycling under mismatch.** With the 12 um pairs, one mismatch sample at ss_hot with no input (seed 13, drawn after the bias gained devices) kept a limit cycle of about 60 mV in the stalled first stage, which toggled the second stage 25 ns into the window, so divider_idle_mismatch read 2 edges in a CI run of commit 57a228f. The first stage's offset went from 120 to 140 mV. The same sample then held divclk still for 160 ns with the first stage's cycle near 40 mV, under the second stage's 95 mV, and every divider row was met again at every corner, with 20 mismatch samples (divider bench, schematic divider, extracted core).
- **Divider slow to start from power-on.** Started from tm at ss_hot, 2.7 GHz and 0.38 V, the divider gave no edges for about 70 ns, because its clock nodes charge through 26 kOhm feeds from idiv, not because the offset held it. It divides 37 to 80 ns after tm over the corners, well before the counter's gate opens. Halving the feeds brought ss_cold only from 80 to 52 ns and was not kept. The bench's start case (row divider_start) covers it.
- **Count cost.** The count bench cost 25 CPU minutes a corner. Trap with `xtrtol=7`, a 50 ps maximum step, `.save` of the six vectors read and tank noise in 200 ps steps bring it to about 7 to 10 minutes.

## Open

- **Drift over 10 us.** `make drift` on an older bias netlist read 6.2 MHz of frequency drift at ff_hot, band 0, vtune 1.0 V (limit 2 MHz) and 1.62% of amplitude drift at ss_cold, band 0 (limit 1%). Attempt 1 moved the bypass switch's well from vvar to vdd. Attempt 2 squared the pulse's end, cut the boost last and shortened the pulse. Run D2 of `make drift` (commit e673045) then read 0.10 to 1.52 MHz and 0.39 to 0.72% in all four cases, all met. At ff_hot, band 0 the channels still creep up 10 mV over the 10 us, and the path that rectifies them is not found yet. The frequency moves 1.52 MHz with it. Run D3 (commit c55bcb6, with R_TUNE and the pin held at RF) read at most 0.50% and 0.18 MHz at ss_cold, and its ff_hot run had not finished after 180 minutes on a machine shared with CI, so ff_hot stands at D2's figures on the older netlist.
- **Startup reference from the operating point.** The startup bench takes the final amplitude from a 40 ns run from the enabled operating point, which run D2 puts up to 2.6% away from the amplitude 10 us after enable (ss_cold, band 0), because the running tank pumps the varactor channels and filt away from their DC values. The 10% band of t_settle is placed that far off.
- **Band fault and the model's overlap.** With a band unit's switch gate on band0, the model's band overlap stays positive (32.7 MHz at tt, against 145.9 MHz), and so does the transistors' (24 MHz), because two units switched by one bit still step less than a band's swing. The fault is caught by the model's band step (-130.7 MHz against a row of at least 50 MHz), which is the row that its second fault entry names.
- **No benefit from the tail resonance in the phase-noise estimate.** The estimate reads -120.4 dBc/Hz with the cs resonance at 1.01 of twice the nominal frequency and -120.8 dBc/Hz with it detuned to 0.57 (run N of the README), because the detuned tank swings 20% more. A Leeson-type estimate from .noise at the operating point cannot see the pair's triode loading of the tank, which the resonance removes, so it says nothing for or against the technique.
- **Wiring resistance in the tank.** The core is not drawn for resistance yet. On Magic's RC extraction of the present core (a scratch copy of its configuration with parasitics "rc", then `signoff extract`), an .ac of the tank's load at 2.4 GHz at tt with the tail off read 2.73 mS at band 0 and vtune 0.1 V against 0.04 mS on the capacitance-only extraction, and 0.37 mS against 0.03 mS at vtune 1.0 V, beside about 3.4 mS of the coil's own loss. Shorting the wiring of the varactor gates' line brought 2.73 mS down to 0.67 mS, so the 140 um Metal4 line between the two varactors' gates, which carries their differential current, is most of it. R_TUNE carries none of the tank's current. No row holds this yet, and every figure in the README and the datasheet comes from the capacitance-only netlist.
- **CI over its CPU budget.** Run N (commit 0820e42) took 239.2 CPU minutes with nothing else running, against the 150 that a 2-core machine allows in two hours. Its tuning, startup, count and divider benches took 1.7 to 1.8 times as long as in run M (134.1 CPU minutes), and the tuning bench took 3.3 minutes at tt on the same machine with run M's netlist, against 1.8 minutes in run M, so the machine's speed is most of the rise. The powerdown bench with the counter's cells took 9.1 minutes over the four corners against 3.6 in run M, and `make counter` adds one run of the flow, about 2 minutes. No cut in CI time has been tried yet.
