# Huitone

Huitone is a 2.4 GHz LC voltage-controlled oscillator hard macro for a duty-cycled low-power radio on IHP SG13G2. An NMOS cross-coupled pair drives a 2 nH tank tuned by AC-coupled pMOS inversion-mode varactors and two switched MIM band bits. The tail current is filtered after Hegazi, Sjöland and Abidi, "A Filtering Technique to Lower LC Oscillator Phase Noise" (IEEE Journal of Solid-State Circuits, December 2001): a MIM capacitor shunts the tail mirror, and a tail inductor resonates the common-source node at twice the oscillation frequency. The tail mirror's gate carries a 1 MOhm, 20 pF noise filter whose capacitor is charged through a fast-charge switch at every wake-up, so the tank reaches full amplitude within 0.5 us of enable. A CML buffer drives the mixer. In test mode a CML divide-by-four and an LFSR counter measure the frequency against a 40 MHz tester clock and shift the count out, so a tester reads the frequency without an RF probe.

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
| counter | `rtl/huitone_count.sv` | tclk tm divclk tdo tvalid (logic on vddd, in d_cosim through Verilator) |
| top | `spice/huitone.sp` | huitone_analog (the analog blocks and `spice/huitone_wires.sp`) and huitone (with the counter) |

The core takes 4 mA through a 1:40 tail mirror from 100 uA, and the buffer 3 mA. A 0.25 pF MIM at cs and L_TAIL of 2.65 nH resonate the common-source node at twice the nominal frequency. The varactor channels are fed from vvar through 1 MOhm each. vvar comes from a PMOS source follower that replicates the varactor (l 0.5 um, well on vdd) at its mid-curve current density, driven from 0.38 V across rppd, so that the varactor's C-V midpoint stays near vtune 0.4 V at every corner. At every wake-up a one-shot closes S_FC across R_FILT and connects both channels to vvar_boost, a wider copy of the vvar follower. A 5 uA leg charges the one-shot's MIM until the ramp reaches the gate voltage of an NMOS at the current density of M_TD, which is what C_FILT is charged to, so the pulse follows the charge time at any supply. S_FC then opens on slow ramps of both gates towards tdiode. In power-down the vvar follower's drain opens, so the channels keep their charge, and power-down switches under the tail mirror, the bias legs and the divider's second stage keep the leakage low. The divider and the CML-to-CMOS converter take current only while den (en and tm) is high, and divclk is held low otherwise. The converter is two opposite-phase mirror-loaded pairs squared by cross-coupled inverters, with a driver sized for 40 fF of wire and eleven flip-flop clock pins. The counter waits 24 tclk cycles after tm rises, counts divided-clock edges for 16 cycles (400 ns), and shifts the 9-bit LFSR state out on tdo, so the count is the tank frequency times 100 ns.

## Core layout

The core (pair, varactors, band units, C_FIX, tail mirror with its power-down switches, C_TAIL, the cs MIM and C_FILT) is drawn by `layout/huitone_core.py`, which places the kit's PCells one at a time and wires them (`make layout`, into `build/layout/huitone_core.gds`). It is 238 x 230 um. The pair is a common-centroid cross-quad with dummies, M_TD sits interdigitated at the centroid of M_TAIL with dummies at both ends, and the varactors, coupling MIMs and band units are mirrored about the tank's axis. The tank pins are on TopMetal1 at the top edge, 48 um apart, where the coil sits. `doc/huitone_core.png` is written by `make layout-png`.

![core layout](doc/huitone_core.png)

`signoff/huitone_core.toml` signs the core off alone: the kit's DRC, LVS, the project's own check of rules LU.b and the wide-metal spacing (`scripts/layout_rules.py`), a planted missing substrate tie, and the core bench (`benches/core.sp`, the core with the lumped coil and tail inductor and a 100 uA bench reference). Every macro bench simulates the extracted core. Magic writes every finger as a device of its own, which made the macro about ten times slower, so `make extract` merges the fingers back into the schematic's devices and keeps every extracted capacitor (`scripts/merge_extracted.py`, a generator; its netlist is never committed). Two caveats of the extraction are kept in the merge, with their effect on the core bench at tt:

- Magic gives a device whose source and drain are one net (the varactors and the shorted dummies) the whole net's diffusion on one finger on top of every finger's share, so the varactor junction comes out 1.5 times too large (138.9 against 92.7 um2 a side). That lowered every setting by 0.6 to 1.8%. The merged netlist lets the model compute the junctions from the schematic's ng.
- The kit's model divides the outer fringe capacitance (cfrw) by ng, so one device of ng fingers has the fringe of a single finger, while separate fingers each carry their own. The merge adds the other fingers' fringe as fixed capacitors (619 fF in the core), and agrees with Magic's per-finger netlist, diffusion corrected, within 0.4% at every band end. The blocks that are not drawn yet (bias, buffer, divider) are simulated from their ng schematics, without that fringe.

## Results

Every figure below is from the schematic with the wire-load estimates of `spice/huitone_wires.sp`; no block is drawn or extracted yet. Each is the worst over the four corners (tt; ss_hot and ss_cold, ss and wcs at 1.08 V, 85 and -40 C; ff_hot, ff and bcs at 1.32 V, 85 C) unless the row names one corner. Run A is `bash .ci/run` on a clean clone of commit 5217541, with `signoff run signoff/huitone.toml` inside it. Run B is `signoff sim signoff/huitone.toml startup --corner tt,ss_hot,ss_cold,ff_hot` on the present fast-charge one-shot, S_FC dummy and vplate leg, and run C is `signoff sim` of tuning at tt and ff_hot and of powerdown at ff_hot on the same netlist. Rows that no run in this table meets are listed in `signoff/pending`.

| row | limit | worst | where | run |
|---|---|---|---|---|
| nominal frequency (band 1, vtune 0.55 V) | 2.35 to 2.55 GHz | 2.532 GHz | tt | C |
| settings that oscillate | 8 | 8 | every corner | A |
| lowest frequency reached | at most 2.35 GHz | 2.294 GHz | ff_hot | A |
| highest frequency reached | at least 2.55 GHz | 2.663 GHz | ss_cold | A |
| smallest band overlap | at least 0 MHz | 44.1 MHz | ff_hot | A |
| start-up to within 10% of final amplitude | at most 500 ns | 288 ns | ff_hot, band 0 | B |
| filt against tdiode when S_FC opens (project row) | at most 5 mV | 1.74 mV | ff_hot | B |
| frequency error 0.5 us after enable (project row) | at most 10 MHz | 8.80 MHz | ss_hot | B |
| buffer output, peak differential | at least 400 mV | 440 mV | ss_hot | A |
| enabled power, divider off | at most 14 mW | 9.24 mW | tt | C |
| power-down current | at most 2 uA | 1.94 uA | ff_hot | C |
| divider errors at 2.2, 2.45 and 2.7 GHz | 0 | 0 | every corner | A |
| divider errors under mismatch, 20 samples at 2.2 and 2.7 GHz | 0 | 0 | ss_hot, ff_hot | A |
| divider errors at 2.1 and 2.9 GHz (project row) | 0 | 0 | every corner | A |
| divided-clock edges with no input (project row) | 0 | 0 | every corner | A |
| count error, en and tm raised together | at most 1 count | 0.62 | ss_cold | A |
| largest gate-source or gate-drain voltage of a tank device (project row) | at most 1.65 V | 1.34 V | ff_hot | A |
| largest drain-source voltage of a tank device (project row) | at most 1.5 V | 1.31 V | ff_hot | A |
| model against transistors | at most 1% | not built | | |
| logic bench, reset test, flow | 0 failures, no negative slack | not built | | |
| phase noise at 1 MHz (stretch) | at most -112 dBc/Hz | not built | | |

Both planted faults were caught in run A: a band unit's switch gate tied to band0 (band_overlap fails) and the first divider stage without its input offset (divider_idle fails). Run A missed the filt error (7.0 mV) and the frequency error at 0.5 us (10.07 MHz) at ff_hot, where the RC one-shot of that netlist gave only 175 ns. The present one-shot charges its capacitor from a mirror of the reference current, and run B is its result.

## Crossings

Run X is `signoff sim -j 2 signoff/crossings/huitone_crossings.toml tuning fastcharge powerdown divider` (the benches of `make crossings`) with the divider also at `--at fin=2.1e9,2.45e9,2.9e9,0`, on commit 1f318a1, with the extracted core. Its four corners are ss at -40 C and 1.32 V (ss_cold_hv), ff at 85 C and 1.08 V (ff_hot_lv), mos ss with res and cap bcs at 1.08 V and 85 C (ss_bcs_hot), and mos ff with res and cap wcs at 1.32 V and -40 C (ff_wcs_cold).

| figure | limit | ss_cold_hv | ff_hot_lv | ss_bcs_hot | ff_wcs_cold |
|---|---|---|---|---|---|
| settings that oscillate | 8 | 8 | 8 | 8 | 8 |
| lowest frequency, GHz | at most 2.35 | 2.026 | 2.196 | 2.205 | 2.017 |
| highest frequency, GHz | at least 2.55 | 2.624 | 2.821 | 2.826 | 2.615 |
| smallest band overlap, MHz | at least 0 | 144 | 142 | 133 | 152 |
| buffer output, mV | at least 400 | 578 | 490 | 426 | 649 |
| tail resonance over twice the nominal frequency | 0.9 to 1.1 | 1.018 | 1.004 | 0.991 | 1.030 |
| largest gate voltage of a tank device, V | at most 1.65 | 1.34 | 1.12 | 1.10 | 1.43 |
| fast-charge pulse over charge time | at least 1.2 | 1.66 | 1.27 | 1.41 | 1.36 |
| tail current moved by leakage into filt, % | at most 1 (at ff_hot) | 0.18 | 0.31 | 0.02 | 1.007 |
| power-down current, worst reading, uA | at most 2 | 0.13 | 0.79 | 0.14 | 0.16 |
| divider errors at 2.1, 2.45 and 2.9 GHz | 0 | not run | 0 | 0 | 0 |
| divided-clock edges with no input | 0 | not run | 0 | 0 | 0 |

Two entries are open and listed in `signoff/pending`. At ff_wcs_cold the leakage into filt moves the tail current by 1.007%, just over the 1% that the plan sets at ff_hot (0.32% there). At ss_cold_hv the divider bench's operating point does not converge (timestep too small) with vddd also at 1.32 V; a run of the same bench with `at = {vdd = 1.32}` on the ss_cold corner (vddd 1.08 V) gave 0 errors from 2.1 to 2.9 GHz and no idle edges (schematic core).

## Set-up

Two commands, from a clone on a machine with the tools below:

    make typical      # every bench once at the typical corner (the main job)
    make test         # the project's own tests, then signoff run on every configuration

`make test` is what CI runs (`.ci/run` installs the packages first). Both build the counter's d_cosim library and the drawn core with its merged extracted netlist first. Three recorded runs stay outside CI: `make crossings` (the shortest benches at the crossings, `signoff/crossings/huitone_crossings.toml`), `make drift` (the running macro over 10 us at ff_hot and ss_cold, `signoff/drift/huitone_drift.toml`, about an hour of one core a run) and `make layout-png`. Its last line is signoff's verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is listed in `signoff/pending`, which CI prints.

## Tools

| tool | use |
|---|---|
| signoff | the sign-off command that judges every row of the specification (`signoff help`) |
| ngspice 45 with the kit's OSDI models | every bench |
| Verilator and ngspice's vlnggen | the counter logic in d_cosim |
| IHP SG13G2 under `$PDK_ROOT` | devices, corners and mismatch models |
| Python 3 with NumPy, pytest | the benches' measurement scripts and their tests |
| GNU make, patch | the build, and signoff's planted faults |
| KLayout's Python module (`$PYTHON_EXE`) and the kit's PCells | the core layout; `klayout` itself for its picture |

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, the lumped coil and tail inductor, the top level and the wire-load estimates |
| `layout/` | the core layout script and the script of its picture |
| `mk/` | make fragments for the d_cosim library, the layout and its extraction, and the drift run |
| `rtl/` | the counter logic and its d_cosim wrapper |
| `benches/` | plain ngspice decks, one a bench |
| `scripts/` | the measurement scripts that run after the benches |
| `tests/` | tests of the measurement scripts and of the counter in d_cosim, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the configurations of the macro and the drawn core, the locked limits and the pending list; the crossings and the drift run in folders of their own, outside CI |
| `doc/` | the design review table and the design notes |

## CI time

`bash .ci/run` took 38 minutes on 8 cores in run A (the installs, the Verilator build, 125 pytest tests in 18 s, then signoff). The startup and count benches set the time: about 30 and 25 minutes of one core at each corner, because the whole macro costs about 2.2 ms of CPU for each time step (measured on the first whole-macro start-up run, 49,817 steps in 110 s at tt). Both benches carry `minutes = 60`. The run takes about 300 minutes of CPU in all, so on a 2-core machine it would take about 2.5 hours, over the 2 hours that CI allows.
