# Huitone

Huitone is a 2.4 GHz LC voltage-controlled oscillator hard macro for a duty-cycled low-power radio on IHP SG13G2. An NMOS cross-coupled pair drives a 2 nH tank tuned by AC-coupled pMOS inversion-mode varactors and two switched MIM band bits. The tail current is filtered after Hegazi, Sjöland and Abidi, "A Filtering Technique to Lower LC Oscillator Phase Noise" (IEEE Journal of Solid-State Circuits, December 2001): a MIM capacitor shunts the tail mirror, and a tail inductor resonates the common-source node at twice the oscillation frequency. The tail mirror's gate carries a 1.1 MOhm, 20 pF noise filter whose capacitor is charged through a fast-charge switch at every wake-up, so the tank reaches full amplitude within 0.5 us of enable. A CML buffer drives the mixer. In test mode a CML divide-by-four and an LFSR counter measure the frequency against a 40 MHz tester clock and shift the count out, so a tester reads the frequency without an RF probe.

All devices are sg13_lv, for 1.08 to 1.32 V and -40 to 85 C. The tank coil (2 nH, Q of 10) and the tail inductor (Q of 8) are lumped models outside the drawn core.

```
                       vdd
                        |
                  coil 2 nH, Q 10 (off core, centre tap on vdd)
                    |          |
 vtune ---------> tank_p    tank_n <--------- band[1:0]
                 +------------------------------------------+
                 | core: cross-coupled pair, varactors       |
                 |  (channels AC-coupled, biased at vvar_p   |
                 |  and vvar_n), band MIMs, C_FIX, tail      |
                 |  mirror 1:50, C_TAIL, C_FILT              |
                 +---cs----------tail-----tdiode-----filt---+
                     |            |         |          |
                     +--L_TAIL----+      +--R_FILT--+  |
                        (off core)       |  S_FC    |  |
                                         +----------+  |
 iref 50 uA --> bias: mirrors, vvar and its boosted copy, power-down, one-shot, fast charge
 en ----------> bias ---> ibuf ---> buffer (AC-coupled CML) ---> outp, outn (100 fF each)
 tm ----------> bias ---> idiv, den ---> divider /4 (CML) -> CML-to-CMOS -> divclk
 tclk 40 MHz ---------------------------------------> counter (logic) ---> tdo, tvalid
```

## Pins

| pin | kind | description |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V, every analog block |
| vddd | supply | counter logic, same range as vdd |
| vss | ground | common ground and substrate |
| en | CMOS input | high enables the oscillator, low is power-down |
| band[1:0] | CMOS input | band0 switches one unit in, band1 two; the frequency falls as the code rises |
| vtune | analog input | 0.1 to 1.0 V; the frequency rises with vtune |
| iref | current input | 50 uA into the pin, sunk to vss in both states |
| outp, outn | CML output | buffer output, each loaded by a 100 fF mixer input |
| tm | CMOS input | high powers the divider and starts one count; low resets the counter. en must rise no later than tm |
| tclk | CMOS input | 40 MHz tester reference |
| tdo, tvalid | CMOS output | the count, most significant bit first, valid on the rising edges of tclk while tvalid is high |

## Blocks

| block | file | ports (vdd and vss last) |
|---|---|---|
| core | `spice/huitone_core.sp` | tank_p tank_n vtune band0 band1 vvar_p vvar_n vplate cs tail tdiode filt tail_en |
| coil | `spice/huitone_coil.sp` | tank_p tank_n vdd |
| tail inductor | `spice/huitone_tail_inductor.sp` | tail cs |
| bias | `spice/huitone_bias.sp` | iref en tm tdiode filt vvar_p vvar_n vplate ibuf icm_buf idiv den tail_en |
| buffer | `spice/huitone_buffer.sp` | tank_p tank_n ibuf icm_buf outp outn |
| divider | `spice/huitone_divider.sp` | outp outn idiv den divclk |
| counter | `rtl/huitone_count.sv` | tclk tm divclk tdo tvalid (logic on vddd, in d_cosim through Verilator, or its routed cells on transistors) |
| top | `spice/huitone.sp` | huitone_analog (the analog blocks and `spice/huitone_wires.sp`), huitone (with the counter in d_cosim) and huitone_transistors (with the routed counter's cells from `make counter`) |
| model | `model/huitone.sv` | the pins of huitone, with real-valued supplies, vtune, iref and outputs |

The core takes 4 mA through a 1:40 tail mirror from 100 uA, and the buffer 3 mA. A 0.25 pF MIM at cs and L_TAIL of 2.65 nH resonate the common-source node at twice the nominal frequency. The varactor gates sit behind R_TUNE, 290 Ohm of rppd between the vtune pin and their line, so that they ride the common-mode ripple of the channels at twice the oscillation frequency whatever drives the pin, and the frequency does not follow the loop filter's impedance at RF. The varactor channels are fed from vvar through 1 MOhm each. vvar comes from a PMOS source follower that replicates the varactor (l 0.5 um, well on vdd) at its mid-curve current density, driven from 0.38 V across rppd, so that the varactor's C-V midpoint stays near vtune 0.4 V at every corner. At every wake-up a one-shot closes S_FC across R_FILT and connects both channels to vvar_boost, a wider copy of the vvar follower. A 5 uA leg charges the one-shot's MIM until the ramp reaches the gate voltage of an NMOS at four times the current density of M_TD, so the pulse follows the time that C_FILT takes to charge to tdiode at any supply, and lengthens where M_TD's gm is lowest. Three inverters square the pulse's end, so the bypass switches open before the boost current is cut. S_FC then opens on slow ramps of both gates towards tdiode. R_FILT is rppd, because the tail mirror's gate current flows through it and rhigh spreads too far over the corners. In power-down the vvar follower's drain opens, so the channels keep their charge, and power-down switches under the tail mirror, the bias legs and the divider's second stage keep the leakage low. The counter, held in reset while tm is low, leaks on vddd, so its clock tree is built from sg13g2_buf_1, its ports are not buffered, and its shift register has no enable. The divider and the CML-to-CMOS converter take current only while den (en and tm) is high, and divclk is held low otherwise. The converter is two opposite-phase mirror-loaded pairs squared by cross-coupled inverters, with a driver sized for 40 fF of wire and eleven flip-flop clock pins. The routed counter puts one clock-tree buffer (sg13g2_buf_1, 2.5 fF) and 5.8 fF of its own wire on divclk, and the divider and count benches carry that load behind 100 um of wire. The counter waits 24 tclk cycles after tm rises, counts divided-clock edges for 16 cycles (400 ns), and shifts the 9-bit LFSR state out on tdo, so the count is the tank frequency times 100 ns.

## Core layout

The core (pair, varactors with R_TUNE, band units, C_FIX, tail mirror with its power-down switches, C_TAIL, the cs MIM and C_FILT) is drawn by `layout/huitone_core.py`, which places the kit's PCells one at a time and wires them (`make layout`, into `build/layout/huitone_core.gds`). It is 238 x 230 um. The pair is a common-centroid cross-quad with dummies, M_TD sits interdigitated at the centroid of M_TAIL with dummies at both ends, and the varactors, coupling MIMs and band units are mirrored about the tank's axis. The tank pins are on TopMetal1 at the top edge, 48 um apart, where the coil sits. R_TUNE sits above the left varactor, between the vtune pin and the Metal4 line that joins the two varactors' gates. `doc/huitone_core.png` is written by `make layout-png`.

The core is not drawn for resistance yet, and the sign-off netlist holds capacitance only. On Magic's RC extraction the tank's load at tt, band 0 and vtune 0.1 V is 2.73 mS against 0.04 mS capacitance-only (an .ac at 2.4 GHz with the tail off, beside about 3.4 mS of the coil), most of it in the 140 um line between the varactors' gates, which carries their differential current. No row holds this yet, and every figure below comes from the capacitance-only netlist (`doc/notes.md`).

![core layout](doc/huitone_core.png)

`signoff/huitone_core.toml` signs the core off alone: the kit's DRC, LVS, the project's own check of rules LU.b and the wide-metal spacing (`scripts/layout_rules.py`), a planted missing substrate tie, and the core bench (`benches/core.sp`, the core with the lumped coil and tail inductor and a 100 uA bench reference). Every macro bench simulates the extracted core. Magic writes every finger as a device of its own, which made the macro about ten times slower, so `make extract` merges the fingers back into the schematic's devices and keeps every extracted capacitor (`scripts/merge_extracted.py`, a generator; its netlist is never committed). Two caveats of the extraction are kept in the merge, with their effect on the core bench at tt:

- Magic gives a device whose source and drain are one net (the varactors and the shorted dummies) the whole net's diffusion on one finger on top of every finger's share, so the varactor junction comes out 1.5 times too large (138.9 against 92.7 um2 a side). That lowered every setting by 0.6 to 1.8%. The merged netlist lets the model compute the junctions from the schematic's ng.
- The kit's model divides the outer fringe capacitance (cfrw) by ng, so one device of ng fingers has the fringe of a single finger, while separate fingers each carry their own. The merge adds the other fingers' fringe as fixed capacitors (619 fF in the core), and agrees with Magic's per-finger netlist, diffusion corrected, within 0.4% at every band end. The blocks that are not drawn yet (bias, buffer, divider) are simulated from their ng schematics, without that fringe.

## Results

Run N is `bash .ci/run` on a clean clone of commit 0820e42, which ends with `signoff run` on both configurations. In it every macro bench simulates the extracted core (the merged netlist of `make extract`, with every capacitor that Magic extracted) and the schematics of the bias, buffer and divider, with the wire-load estimates of `spice/huitone_wires.sp` between the blocks; signoff's table calls this "met on the schematic", because three blocks are not drawn. The powerdown bench adds the routed counter's cells on transistors. Each figure is the worst over the four corners (tt; ss_hot and ss_cold, ss and wcs at 1.08 V, 85 and -40 C; ff_hot, ff and bcs at 1.32 V, 85 C) unless the row names one corner, with iref at 50 uA and vtune driven through 1 kOhm with 10 pF at the pin, as a loop filter holds it. Both `signoff/huitone.toml` and `signoff/huitone_core.toml` ended SIGNOFF PASS, with `signoff/pending` empty.

| row | limit | worst | where | source |
|---|---|---|---|---|
| nominal frequency (band 1, vtune 0.55 V) | 2.35 to 2.55 GHz | 2.476 GHz | tt | extracted core |
| settings that oscillate | 8 | 8 | every corner | extracted core |
| lowest frequency reached | at most 2.35 GHz | 2.198 GHz | ff_hot | extracted core |
| highest frequency reached | at least 2.55 GHz | 2.619 GHz | ss_hot | extracted core |
| smallest band overlap | at least 0 MHz | 135 MHz | ss_hot | extracted core |
| smallest step between adjacent band codes (project row) | at least 50 MHz | 84.5 MHz | ss_cold | extracted core |
| start-up to within 10% of final amplitude | at most 500 ns | 206 ns | ff_hot | extracted core |
| buffer output, peak differential | at least 400 mV | 440 mV | ss_hot | extracted core |
| enabled power, divider off | at most 14 mW | 9.33 mW | tt | extracted core |
| power-down current on vdd and vddd, the routed counter's cells on transistors, worst of every reading | at most 2 uA | 1.90 uA | ff_hot | extracted core and routed counter |
| power-down current on vdd only, worst of every reading | at most 2 uA | 0.896 uA | ff_hot | extracted core |
| divider errors at 2.2, 2.45 and 2.7 GHz | 0 | 0 | every corner | schematic |
| divider errors under mismatch, 20 samples at 2.2 and 2.7 GHz | 0 | 0 in 80 samples | ss_hot, ff_hot | schematic |
| count error, en and tm raised together | at most 1 count | 0.29 | ss_hot | extracted core |
| model frequency against transistors, every band code at vtune 0.1, 0.55 and 1.0 V | at most 1% | 0.43% | tt | model against extracted core |
| model's band overlap and band step (project rows) | at least 0 and 50 MHz | 145.8 and 85.2 MHz | tt | model |
| counter testbench failures, 2.1 to 2.9 GHz | 0 | 0 | one run | model and RTL |
| unknown outputs after reset, Icarus | 0 | 0 | one run | RTL |
| routing violations, setup and hold slack at the slow and fast corners with 5% derate | 0, at least 0, at least 0 | 0, 0.212 ns, 0.130 ns | one run | routed counter |
| tail resonance over twice the nominal frequency, tank nodes held to vdd (project row) | 0.9 to 1.1 | 1.007 to 1.012 | every corner | extracted core |
| filt against its own settled value when S_FC opens (project row) | at most 5 mV | 1.10 mV | ss_hot | extracted core |
| frequency error 0.5 us after enable (project row) | at most 10 MHz | 3.20 MHz | ff_hot | extracted core |
| fast-charge pulse over its charge time (project rows) | at least 1.2 | 1.27 | ff_hot at 1.08 V | schematic bias |
| tail current moved by leakage into filt (project row) | at most 1% | 0.27% | tt | schematic bias |
| divider errors at 2.1 and 2.9 GHz (project row) | 0 | 0 | every corner | schematic |
| divider from power-on at 0.38 V, 2.7 GHz (project row) | 0 | 0 | ss_hot, ss_cold | schematic |
| divided-clock edges with no input, and under mismatch at ss_hot and ff_hot (project rows) | 0 | 0 | every corner and sample | schematic |
| divided clock's duty error and swing (project rows) | at most 10%, at least 90% | 3.9%, 104.5% | ss_hot, ff_hot | schematic |
| largest gate-source or gate-drain voltage of a tank device (project row) | at most 1.65 V | 1.34 V | ff_hot | extracted core |
| largest drain-source voltage of a tank device (project row) | at most 1.5 V | 1.25 V | ff_hot | extracted core |
| phase noise at 1 MHz, an estimate from .noise (stretch) | at most -112 dBc/Hz | -120.4 dBc/Hz | tt | extracted core, estimate |

The gate-source and gate-drain voltages stay under the thin-oxide limit, but the tank nodes themselves reach vdd plus half the differential amplitude against vss, 1.68 to 1.94 V at ff_hot in the tank waveforms of run N's tuning bench, above the kit's 1.6 V check value for gate-bulk and drain-bulk voltage.

The drawn core signs off alone in `signoff/huitone_core.toml` (DRC, LVS, the own LU.b and wide-metal checks, and core_oscillates on its extracted netlist), SIGNOFF PASS in run N, with 8 of 8 settings oscillating at every corner and an area of 54,740 um2. Every planted fault of run N was caught: a band unit's switch gate tied to band0 in the schematic and the layout (band_step reads -132 MHz, and in the model model_band_step -131 MHz), the first divider stage without its input offset (divider_idle reads 26 to 52 edges), an LFSR tap moved (logic_bench reads 27 failures) and a substrate tie left out of the core layout (core_lu_b fails). The model's band overlap does not fail under the band fault, because two units switched by one bit still step less than a band's swing, so that row is not what catches it (`doc/notes.md`).

The phase-noise figure is an estimate, not a simulation of phase noise: ngspice has no periodic noise analysis, and the phasenoise bench takes Leeson's form with the noise factor from .noise at the operating point and the tank's Q and amplitude from a transient (`doc/datasheet.rst`). It reads -120.8 dBc/Hz with the tail resonance detuned, so it cannot show the tail filter's benefit.

`signoff run --release` on both configurations (run K, on a clone of commit 23132d6) ended SIGNOFF PASS on both, on an older netlist. The release run was not repeated on 0820e42.

## Crossings

Run Z2 is `make crossings` (`signoff sim signoff/crossings/huitone_crossings.toml tuning fastcharge powerdown divider`), with the divider run again at `--at fin=2.1e9,2.45e9,2.9e9,0`, on a clone of commit 0820e42, with the extracted core, the schematics of the other blocks and, in the powerdown bench, the routed counter's cells. Its four corners are ss at -40 C and 1.32 V (ss_cold_hv), ff at 85 C and 1.08 V (ff_hot_lv), mos ss with res and cap bcs at 1.08 V and 85 C (ss_bcs_hot), and mos ff with res and cap wcs at 1.32 V and -40 C (ff_wcs_cold). The configuration holds filt_leakage and fastcharge_margin as rows at every crossing. Every figure below is met.

| figure | limit | ss_cold_hv | ff_hot_lv | ss_bcs_hot | ff_wcs_cold |
|---|---|---|---|---|---|
| settings that oscillate | 8 | 8 | 8 | 8 | 8 |
| lowest frequency, GHz | at most 2.35 | 2.025 | 2.195 | 2.204 | 2.016 |
| highest frequency, GHz | at least 2.55 | 2.623 | 2.820 | 2.825 | 2.614 |
| smallest band overlap, MHz | at least 0 | 144 | 141 | 132 | 152 |
| smallest band step, MHz | at least 50 | 85 | 88 | 88 | 85 |
| buffer output, mV | at least 400 | 577 | 489 | 425 | 648 |
| tail resonance over twice the nominal frequency, tank nodes held to vdd | 0.9 to 1.1 | 1.018 | 1.004 | 0.991 | 1.030 |
| largest gate-source or gate-drain voltage of a tank device, V | at most 1.65 | 1.34 | 1.11 | 1.10 | 1.43 |
| fast-charge pulse over charge time | at least 1.2 | 1.45 | 1.27 | 1.34 | 1.28 |
| tail current moved by leakage into filt, % | at most 1 | 0.14 | 0.18 | 0.02 | 0.755 |
| power-down current on vdd and vddd, worst reading, uA | at most 2 | 0.13 | 1.63 | 0.17 | 0.20 |
| power-down current on vdd only, worst reading, uA | at most 2 | 0.13 | 0.82 | 0.15 | 0.16 |
| divider errors at 2.1, 2.45 and 2.9 GHz | 0 | 0 | 0 | 0 | 0 |
| divided-clock duty error, % | at most 10 | 1.22 | 1.99 | 4.93 | 0.81 |
| divided-clock edges with no input | 0 | 0 | 0 | 0 | 0 |

Two crossing misses of earlier runs were repaired. In run X (commit 1f318a1) the leakage into filt moved the tail current by 1.007% at ff_wcs_cold, because the tail mirror's gate current ran through an R_FILT of rhigh at 1.63 MOhm there; R_FILT is now rppd. In the same run the divider bench left tdiode and ibuf unloaded and the bias had no operating point at ss_cold_hv; the bench now loads both with the devices that the core and the buffer put there.

## Mismatch

The divider is the block whose function rests on matching: each CML latch must regenerate against its own offset, and with no input the built-in offsets of the two stages (140 and 95 mV at the clock gates) must outweigh random offsets in both stages and the converter, or the idle divider toggles divclk. It is sampled with the kit's mismatch models and fixed seeds, 20 samples at ss_hot and ff_hot, in the locked row divider_mismatch (2.2 and 2.7 GHz) and the row divider_idle_mismatch (no input).

The other blocks are not sampled, because their function does not rest on matching, and the figures below are hand estimates, not runs. The pair's offset shifts the tank's common mode and duty slightly but does not stop the oscillation, whose start-up within about 200 ns at every corner shows a loop gain well above one. The tail mirror's ratio error moves the tail current by a few percent and the amplitude with it, inside the buffer's margin. The one-shot compares a ramp with a small NMOS scaled from M_TD, and a threshold spread of about 8 mV for its 0.75 x 0.5 um device moves the ramp, about 2 mV/ns, by some 4 ns in a pulse of 206 to 340 ns, against a margin of at least 27%. vvar_boost and vvar come from followers of one ratio, whose offset of one to two millivolts for their 32 x 0.5 um and larger devices leaves the channels that far from vvar when the pulse ends.

## Drift

`make drift` runs the enabled macro for 10 us at ff_hot and ss_cold, at band 3 with vtune 0.1 V and band 0 with vtune 1.0 V, and compares amplitude and frequency 0.5 us after enable with the end of the run (rows drift_amplitude, at most 1%, and drift_frequency, at most 2 MHz, of `signoff/drift/huitone_drift.toml`). Run D3 is `make drift` on a clone of commit c55bcb6, with the extracted core, R_TUNE and vtune held at RF by 10 pF at the pin, recorded in `records/drift.txt`. Its ss_cold runs met both rows. Its ff_hot run had not finished after 180 minutes, when signoff stopped it, while it shared the machine with CI and other recorded runs, so the ff_hot rows are not measured on this netlist. The ff_hot figures below come from run D2 on a clone of commit e673045, before R_TUNE and with the pin behind 1 kOhm alone.

| corner | setting | amplitude, 0.5 us against 10 us | frequency, 0.5 us against 10 us | amplitude, 40 ns steady run against 10 us | frequency, 40 ns steady run against 10 us | run |
|---|---|---|---|---|---|---|
| ff_hot | band 3, vtune 0.1 V | 0.72% | 0.81 MHz | 1.22% | 1.99 MHz | D2 |
| ff_hot | band 0, vtune 1.0 V | 0.54% | 1.52 MHz | 0.79% | 1.79 MHz | D2 |
| ss_cold | band 3, vtune 0.1 V | 0.50% | 0.06 MHz | 1.56% | 0.23 MHz | D3 |
| ss_cold | band 0, vtune 1.0 V | 0.40% | 0.18 MHz | 2.58% | 0.18 MHz | D3 |

The last two columns compare the startup bench's reference, a 40 ns run from the enabled operating point, with the end of the 10 us run. The macro has settled by 0.5 us after enable, but the 40 ns reference is up to 2.6% off in amplitude, because a run from the operating point starts with the varactor channels and filt at their DC values, not at the values that the running tank pumps them to. The startup bench's 10% band about the final amplitude is therefore placed up to 2.6% off. How far that moves t_settle was not measured, and the worst t_settle is about 290 ns inside its limit. The reference was not changed.

An earlier run on an older bias netlist and the schematic core read 6.22 MHz at ff_hot, band 0 and 1.62% at ss_cold, band 0, both missed, and run D1 on commit 176a6c1 did not finish its last case (`doc/notes.md`).

## Count at the band ends

`make count_ends` runs the count bench at band 3 with vtune 0.1 V and band 0 with vtune 1.0 V, at ss_cold and ff_hot, with the logic in d_cosim (`signoff/count_ends/huitone_count_ends.toml`, recorded in `records/count_ends.txt`). Run CE2 is that target on a clone of commit 0820e42, with the extracted core and vtune held at RF by 10 pF at the pin. Every count is within one of the tank frequency times 100 ns.

| corner | setting | count | tank frequency times 100 ns | error |
|---|---|---|---|---|
| ss_cold | band 3, vtune 0.1 V | 201 | 201.82 | 0.82 |
| ff_hot | band 3, vtune 0.1 V | 219 | 219.18 | 0.18 |
| ss_cold | band 0, vtune 1.0 V | 262 | 261.96 | 0.04 |
| ff_hot | band 0, vtune 1.0 V | 282 | 281.41 | 0.59 |

The model's records (`make model-records` on a clone of commit c55bcb6, model figures) give a worst count error of 0.88 over every band code and vtune end at tt, tuning curves at 1 mV steps with Kvco from 2.9 to 496 MHz/V, and a start-up of 130.0 to 130.6 ns over 100 noise seeds.

## Set-up

Two commands, from a clone on a machine with the tools below:

    make typical      # every bench once at the typical corner (the main job)
    make test         # the project's own tests, then signoff run on every configuration

`make test` is what CI runs (`.ci/run` installs the packages first). Its last line is signoff's verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is listed in `signoff/pending`, which CI prints. Both build the counter's d_cosim library, the drawn core with its merged extracted netlist, and the routed counter typed out as the kit's cells (`make counter`, the stock flow and `scripts/counter_cells.py`, a generator whose netlist is never committed) first. Recorded runs stay outside CI, each writing its result, failures too: `make crossings` (the shortest benches at the crossings, `signoff/crossings/huitone_crossings.toml`), `make drift` (the running macro over 10 us at ff_hot and ss_cold, `signoff/drift/huitone_drift.toml`, about an hour of one core a run, into `records/drift.txt`), `make count_ends` (the count at the band ends at ss_cold and ff_hot, into `records/count_ends.txt`), `make model-records` (the model's tuning curves at 1 mV steps, its count at every band code and vtune end, and its start-up over 100 noise seeds, into `records/model_*.txt`), `make plots` (the datasheet's plots, from a sweep of its own in `signoff/sweep/`) and `make layout-png`. `make flow` and `make logic` run the counter's flow and testbenches alone.

## Tools

| tool | use |
|---|---|
| signoff | the sign-off command that judges every row of the specification (`signoff help`) |
| ngspice 45 with the kit's OSDI models | every bench |
| Verilator and ngspice's vlnggen | the counter logic in d_cosim, the model and the counter's testbench |
| Icarus Verilog | the model, and the counter's reset test |
| Yosys, OpenROAD and OpenROAD-flow-scripts (`$FLOW_HOME`) | the counter through the kit's stock flow |
| IHP SG13G2 under `$PDK_ROOT` | devices, corners and mismatch models |
| Python 3 with NumPy, pytest | the benches' measurement scripts and their tests |
| GNU make, patch | the build, and signoff's planted faults |
| KLayout's Python module (`$PYTHON_EXE`) and the kit's PCells | the core layout; `klayout` itself for its picture |
| matplotlib | the datasheet's plots (`make plots`, outside CI) |

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, the lumped coil and tail inductor, the top level and the wire-load estimates |
| `layout/` | the core layout script and the script of its picture |
| `mk/` | make fragments for the d_cosim library, the layout and its extraction, the flow, the logic and model benches, and the recorded runs |
| `rtl/` | the counter logic and its d_cosim wrapper |
| `model/` | the real-number model of the macro |
| `flow/` | the counter's configuration and constraints for the stock flow, and the script that runs it |
| `benches/` | plain ngspice decks, one a bench; the model's block decks and testbench in `benches/model/`, the counter's testbenches in `benches/logic/` |
| `scripts/` | the measurement scripts that run after the benches |
| `tests/` | tests of the measurement scripts and of the counter in d_cosim, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the configurations of the macro and the drawn core, the locked limits and the pending list; the crossings and the drift run in folders of their own, outside CI |
| `doc/` | the datasheet with its plots, the design review table and the design notes |
| `records/` | the results of the recorded make targets outside CI |

## CI time

Run N took 42.8 minutes of wall time on 8 cores and 14,227 s of user plus 127 s of system CPU time (`/usr/bin/time` around `bash .ci/run`, both configurations, every fault and the project's tests): 239.2 CPU minutes, over the 150 that a 2-core machine allows inside its 2-hour limit, so the item ci_two_cores is pending. Nothing else ran on the machine during it. An earlier CI run of the same commit, beside the recorded runs, gave the same figures in 244.8 CPU minutes. Run M (commit 80ac6c8) took 134.1 CPU minutes. On the machine of run N the tuning bench took 3.3 minutes at tt alone before R_TUNE and the pin's 10 pF, against 1.8 minutes in run M, and the tuning, startup, count and divider benches of run N took 1.7 to 1.8 times as long as in run M, so most of the difference is the machine's speed. The counter's flow in `make counter` takes about 2 minutes, and the powerdown bench, which holds the counter's cells, took 9.1 minutes over the four corners against 3.6 minutes in run M.

The table gives each bench's time per corner in run N, from the time stamps of its run folders. ngspice runs on one thread, and eight runs shared the eight cores, so each is close to its CPU time.

| bench | runs per corner | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|---|
| tuning | 1 (nine settings and the .ac of cs) | 3.4 min | 3.0 min | 3.2 min | 3.8 min |
| startup | 1 (seven wake-ups) | 17.9 min | 15.0 min | 15.3 min | 23.7 min |
| count | 1 | 17.4 min | 13.7 min | 13.6 min | 19.9 min |
| divider | 6 at tt, 7 at ss_cold; with the mismatch rows 67 at ss_hot and 66 at ff_hot | 1.8 min | 19.7 min | 2.6 min | 22.6 min |
| powerdown | 1 (six readings, the counter's cells on transistors) | 1.5 min | 2.8 min | 2.8 min | 2.0 min |
| fastcharge | 1 to 2 (with the supply rows) | under 0.1 min | under 0.1 min | under 0.1 min | under 0.1 min |
| phasenoise | 1, tt only | 0.9 min | | | |
| model | 1, tt only (block runs, 12 macro settings, the model in Verilator and Icarus) | 3.0 min | | | |
| logic, flow | once, no corner | 0.6 and 1.9 min | | | |
| faults | tuning, divider_idle, model and logic again | 5.2 min wall for all four | | | |
| huitone_core.toml | DRC, LVS, extraction, core bench at four corners, layout rules, tie fault | about 30 s wall in all | | | |

The tuning bench runs on trap with an 8 ps step cap, the startup bench's tank noise is a seeded multisine with a gated sine that paces the step while the tank grows from noise, the start-up and count decks run on trap with `.save` of only what their scripts read, the macro simulates a merged extracted core netlist, and the powerdown bench runs on KLU (`doc/notes.md`).
