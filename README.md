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

The core takes 4 mA through a 1:40 tail mirror from 100 uA, and the buffer 3 mA. The varactor channels are fed from vvar (0.75 V, 10 uA into 75 kOhm) through 1 MOhm each. At every wake-up a one-shot of about 300 ns closes S_FC across R_FILT and connects both channels, through 2.5 kOhm each, to vvar_boost, a copy of vvar at 40 times the current into a fortieth of the resistance. Power-down switches under the tail mirror keep the core's leakage at ff_hot to 0.23 uA. The divider and the CML-to-CMOS converter take current only while den (en and tm) is high, and divclk is held low otherwise. The counter waits 24 tclk cycles after tm rises, counts divided-clock edges for 16 cycles (400 ns), and shifts the 9-bit LFSR state out on tdo, so the count is the tank frequency times 100 ns.

## Results

RESULTS_TABLE

## Set-up

Two commands, from a clone on a machine with the tools below:

    make typical      # every bench once at the typical corner (the main job)
    make test         # the project's own tests, then signoff run on every configuration

`make test` is what CI runs (`.ci/run` installs the packages first). Its last line is signoff's verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is listed in `signoff/pending`, which CI prints.

## Tools

| tool | use |
|---|---|
| signoff | the sign-off command that judges every row of the specification (`signoff help`) |
| ngspice 45 with the kit's OSDI models | every bench |
| Verilator and ngspice's vlnggen | the counter logic in d_cosim |
| IHP SG13G2 under `$PDK_ROOT` | devices, corners and mismatch models |
| Python 3 with NumPy, pytest | the benches' measurement scripts and their tests |
| GNU make, patch | the build, and signoff's planted faults |

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, the lumped coil and tail inductor, the top level and the wire-load estimates |
| `rtl/` | the counter logic and its d_cosim wrapper |
| `benches/` | plain ngspice decks, one a bench |
| `scripts/` | the measurement scripts that run after the benches |
| `tests/` | tests of the measurement scripts and of the counter in d_cosim, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review table and the design notes |

## CI time

CI_TIME
