Huitone datasheet
=================

Huitone is a 2.4 GHz LC voltage-controlled oscillator hard macro for a duty-cycled low-power radio on IHP SG13G2. An NMOS cross-coupled pair drives a 2 nH differential coil, tuned by AC-coupled pMOS inversion-mode varactors on vtune, whose gates sit behind 290 Ohm of their own, and by two switched MIM band bits. The tail current is filtered after Hegazi, Sjöland and Abidi, "A Filtering Technique to Lower LC Oscillator Phase Noise" (IEEE Journal of Solid-State Circuits, December 2001): a MIM capacitor shunts the tail mirror, and a tail inductor resonates the common-source node at twice the oscillation frequency. The mirror's gate is filtered by 1.1 MOhm and 20 pF, and a fast-charge switch bypasses the resistor for 206 to 340 ns at every wake-up, so the tank reaches full amplitude within 0.5 us of enable. A CML buffer drives the mixer. In test mode a CML divide-by-four and an LFSR counter measure the frequency against a 40 MHz tester clock and shift the count out, so a tester reads the frequency without an RF probe.

Every device is sg13_lv, for supplies of 1.08 to 1.32 V and -40 to 85 C.

Block diagram
-------------

::

                         vdd
                          |
                coil 2 nH, Q 10 (lumped model, centre tap on vdd)
                      |          |
   vtune ---------> tank_p    tank_n <--------- band[1:0]
                   +------------------------------------------+
                   | core: cross-coupled pair, varactors       |
                   |  (channels AC-coupled, biased at vvar),   |
                   |  band MIMs, C_FIX, tail mirror 1:40,      |
                   |  C_TAIL 5 pF, 0.25 pF at cs, C_FILT 20 pF |
                   +---cs----------tail-----tdiode-----filt---+
                       |            |         |          |
                       +--L_TAIL----+      +--R_FILT--+  |
                     (lumped model)        |  S_FC    |  |
                                           +----------+  |
   iref 50 uA --> bias: mirrors, vvar, power-down, one-shot, fast charge
   en ----------> bias ---> buffer (AC-coupled CML) ---> outp, outn
   tm ----------> bias ---> divider /4 (CML) -> CML-to-CMOS -> divclk
   tclk 40 MHz --------------------------------> counter ---> tdo, tvalid

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Pin
     - Kind
     - Description
   * - vdd
     - supply
     - 1.08 to 1.32 V, every analog block
   * - vddd
     - supply
     - counter logic, same range as vdd
   * - vss
     - ground
     - common ground and substrate
   * - en
     - CMOS input
     - high enables the oscillator, low is power-down
   * - band0, band1
     - CMOS input
     - band0 switches one band unit in, band1 two, so the frequency falls as the code rises
   * - vtune
     - analog input
     - 0.1 to 1.0 V, the frequency rises with vtune. The pin may be held at RF by the loop filter's capacitance
   * - iref
     - current input
     - 50 uA into the pin, sunk to vss in both states
   * - outp, outn
     - CML output
     - buffer output, each side loaded by a 100 fF mixer input
   * - tm
     - CMOS input
     - high powers the divider and starts one count, low resets the counter
   * - tclk
     - CMOS input
     - 40 MHz tester reference
   * - tdo, tvalid
     - CMOS output
     - the count, most significant bit first, valid on the rising edges of tclk while tvalid is high

Operation
---------

With en high the bias block mirrors iref into a 100 uA diode, which sets a 4 mA tail current through the 1:40 mirror, and the buffer takes 3 mA. The band code selects one of four overlapping bands, and vtune moves the frequency within the band. The varactor gates reach vtune through R_TUNE (290 Ohm of rppd at tt), so that they ride the common-mode ripple that the varactor channels carry at twice the oscillation frequency. Held at RF by the driver, they lowered the frequency by up to 2.3% and the amplitude by up to 21% at mid-range vtune, by an amount that followed the driver's impedance. With 200 to 500 Ohm in R_TUNE's place the frequency moved by under 0.1% between a pin on a voltage source and one behind 1 kOhm (run RT1, extracted core). The buffer's input is AC-coupled to the tank, and its outputs need no bias from outside.

The four bands cover the ranges below (run SW2, extracted core, the data of the plot that follows), with vtune driven through 1 kOhm and 10 pF at the pin, as a loop filter holds it.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Band code
     - tt, GHz
     - ss_cold, GHz
     - ff_hot, GHz
   * - 0
     - 2.406 to 2.717
     - 2.319 to 2.623
     - 2.507 to 2.814
   * - 1
     - 2.289 to 2.563
     - 2.206 to 2.465
     - 2.389 to 2.668
   * - 2
     - 2.190 to 2.431
     - 2.109 to 2.333
     - 2.286 to 2.540
   * - 3
     - 2.104 to 2.316
     - 2.025 to 2.220
     - 2.197 to 2.426

Each range is vtune 0.1 to 1.0 V. Most of the tuning lies below vtune 0.8 V, because the varactors' C-V midpoint is held near vtune 0.4 V at every corner. The mean slope over vtune 0.1 to 1.0 V at tt is 345 MHz/V in band 0 and 236 MHz/V in band 3 (run SW2), and the slope at the nominal setting (band 1, vtune 0.5 to 0.6 V) is 363 MHz/V (run N, phasenoise bench).

.. image:: huitone_tuning.png
   :alt: tank frequency against vtune for each band code at tt, ss_cold and ff_hot

The shaded strip is the specification's range of 2.35 to 2.55 GHz. At each corner shown, some band code reaches every frequency of the strip over vtune 0.1 to 1.0 V.

Start-up
--------

A rising en fires a one-shot that closes S_FC across R_FILT and connects the varactor channels to a boosted copy of vvar, so that C_FILT and the channels are charged by the diode current instead of through 1.1 MOhm. The tank then grows from its own noise. The plot below is the wake-up from power-down at band 3 and vtune 0.1 V at tt (run SU2, the startup bench, extracted core). The upper trace is the tank's peak differential voltage of every half cycle, with lines at 90% and 110% of the final amplitude of the bench's steady run (0.570 V), which the tank enters for good 144 ns after en rises. The lower traces are en, the fast-charge pulse (fc, the gate of the S_FC NMOS) and filt. The small step near 270 ns comes with the end of the pulse, when the bypass switches of the varactor channels open.

.. image:: huitone_startup.png
   :alt: start-up envelope with en, the fast-charge pulse and filt at tt

Falling en empties the one-shot's capacitor within a few nanoseconds, so a short sleep still gives a full pulse at the next wake-up. The startup bench covers sleeps of 10 ns, 150 ns and 2 us from the running state.

Electrical characteristics
--------------------------

Conditions are the corners of the sign-off configuration: tt (1.20 V, 27 C, typical models), ss_hot and ss_cold (ss and wcs, 1.08 V, 85 and -40 C) and ff_hot (ff and bcs, 1.32 V, 85 C), with iref at 50 uA, 100 fF on each output, and vtune driven through 1 kOhm with 10 pF at the pin, as a loop filter holds it. A minimum or maximum is the extreme over the corners that its run covered, and a typical value is the tt figure. "Extracted core" in the source column means transistor-level simulation of the whole macro with the extracted netlist of the drawn core and the schematics of the bias, buffer and divider, which are not drawn yet. Only the model's row names the model. The runs are listed under `Runs`_.

.. list-table::
   :header-rows: 1
   :widths: 26 22 9 9 9 8 17

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Frequency, nominal setting
     - band 1, vtune 0.55 V
     -
     - 2.476
     -
     - GHz
     - run N, tt, extracted core
   * - Lowest frequency reached
     - band 3, vtune 0.1 V
     - 2.025
     - 2.104
     - 2.198
     - GHz
     - runs SW2, N, extracted core
   * - Highest frequency reached
     - band 0, vtune 1.0 V
     - 2.619
     - 2.717
     - 2.814
     - GHz
     - runs N, SW2, extracted core
   * - Smallest overlap of adjacent bands
     - inside 2.35 to 2.55 GHz
     - 135
     -
     -
     - MHz
     - run N, ss_hot, extracted core
   * - Smallest step between adjacent band codes
     - equal vtune
     - 84.5
     -
     -
     - MHz
     - run N, ss_cold, extracted core
   * - Tuning slope
     - band 1, vtune 0.5 to 0.6 V
     -
     - 363
     -
     - MHz/V
     - run N, extracted core
   * - Supply pushing
     - band 1, vtune 0.55 V, vdd 1.08 to 1.32 V
     -
     - -65
     -
     - MHz/V
     - run PU2, tt, extracted core
   * - Start-up to within 10% of final amplitude
     - from power-down or a sleep of 10 ns to 2 us
     -
     - 147
     - 206
     - ns
     - run N, extracted core
   * - Frequency error 0.5 us after enable
     - against the settled frequency
     -
     -
     - 3.20
     - MHz
     - run N, ff_hot, extracted core
   * - Fast-charge pulse over the charge time of C_FILT and the channels
     -
     - 1.27
     -
     -
     -
     - run N, ff_hot at 1.08 V, extracted core
   * - Buffer output, peak differential
     - 100 fF on each side
     - 440
     - 536 to 588
     - 601
     - mV
     - runs N, SW2, extracted core
   * - Enabled power, divider off
     - every band code and vtune
     - 6.79
     - 9.06 to 9.33
     - 11.41
     - mW
     - run SW2, extracted core
   * - Power-down current, vdd and vddd
     - en and tm low, both tclk levels, iref applied
     -
     -
     - 1.90
     - uA
     - run N, ff_hot, extracted core and the routed counter's cells
   * - Power-down current, vdd only
     - en and tm low, iref applied
     -
     -
     - 0.896
     - uA
     - run N, ff_hot, extracted core
   * - Divider input range
     - 0 errors, every corner, 20 mismatch samples at ss_hot and ff_hot
     - 2.1
     -
     - 2.9
     - GHz
     - run N, extracted core
   * - Count error, nominal setting
     - en and tm raised together
     -
     -
     - 0.29
     - counts
     - run N, ss_hot, extracted core
   * - Count error, band ends
     - band 3 at vtune 0.1 V and band 0 at 1.0 V, ss_cold and ff_hot
     -
     -
     - 0.82
     - counts
     - run CE2, extracted core
   * - Phase noise at 1 MHz, estimate
     - band 1, vtune 0.55 V
     -
     - -120.4
     -
     - dBc/Hz
     - run N, tt, extracted core
   * - Tail resonance over twice the nominal frequency
     - tank nodes held to vdd
     - 1.007
     - 1.011
     - 1.012
     -
     - run N, extracted core
   * - Largest gate-source or gate-drain voltage of a tank device
     - The tank nodes reach vdd plus half the differential amplitude against vss, 1.68 to 1.94 V at ff_hot in the tank waveforms of run N, above the kit's 1.6 V check value for gate-bulk and drain-bulk voltage.
     -
     -
     - 1.34
     - V
     - run N, ff_hot, extracted core
   * - Largest drain-source voltage of a tank device
     -
     -
     -
     - 1.25
     - V
     - run N, ff_hot, extracted core
   * - Model frequency against transistors
     - every band code, vtune 0.1, 0.55 and 1.0 V, tt
     -
     -
     - 0.43
     - percent
     - run N, model against extracted core

Where a row names two runs, the minimum and maximum are the extremes of both. Run N covers the four corners and SW2 covers tt, ss_cold and ff_hot, so a SW2 figure at ss_hot is missing from the extremes. Every row of the specification that these figures answer is met, and the limits are those of ``signoff/huitone.limits.toml``.

Phase noise
-----------

ngspice has no periodic noise analysis, so the phase noise is an estimate from the small-signal noise at the operating point, and is stated as such. The phasenoise bench (``benches/phasenoise.sp`` with ``scripts/phasenoise_figures.py``) runs the macro at band 1 and vtune 0.55 V and uses Leeson's form as Hegazi, Sjöland and Abidi write it:

L(df) = 10 log10( 4 k T F R / V0^2 x (f0 / (2 Q df))^2 ) at df = 1 MHz

where the terms come from these runs, all in the one bench at tt:

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Term
     - Source
   * - f0, V0
     - frequency and peak differential amplitude over the last 8 ns of a 16 ns transient from the operating point, started by a 1.5 pC kick across the tank
   * - R
     - the tank's differential parallel resistance, 4kT over the summed noise current density at f0 of every source in the macro other than the pair and the tail (coil, band units, varactors and their feeds, buffer input, wiring), referred to a differential current across the tank by .noise. This is the tank's loss conductance, because every such source is thermal.
   * - Q
     - R / (2 pi f0 x 2 nH)
   * - F
     - 1 + gamma + F_tail. gamma is the pair's noise at the balanced operating point against its own negative conductance there (the tank conductance less the real part of the tank admittance from .ac), which is the pair's share for a current-biased pair whatever its conduction angle. F_tail is S_tail x c2^2 / 4 x R / 4kT. S_tail is the tail's noise current density at cs near 2 f0 (the mirror, its diode, R_FILT, the tail inductor and the bias block, referred to a current into cs). c2 is the second Fourier coefficient of the sensitivity of the tank's phase to a current into cs, which leaves through the pair's drains in the ratio of their transconductances, so it is -sin of the tank's phase times (gm1 - gm2) / (gm1 + gm2), taken from the pair's transconductances in the transient. c2 is 8 / (3 pi) for a pair that switches hard, which gives the 16 / (9 pi^2) of tail noise that reaches the phase through both sidebands.

To this is added, as a power, the frequency noise of the varactor control, kvco^2 S / (2 df^2). S is the noise density at 1 MHz of the varactor gates against the mean of the two varactor channels, from the macro's own sources, and kvco comes from the transient frequency at vtune 0.5 and 0.6 V. The testbench's vtune driver is printed on its own (pn_vtune_driver_1mhz_dbc) and left out. Flicker noise of the pair and of the tail at low offset and AM-to-PM conversion in the varactors are not in the estimate.

The bench repeats the estimate with 1 pF added at cs, which detunes the tail resonance, and prints the ratio of the resonance to twice the oscillation frequency for each case. The resonance comes from the .ac admittance at cs with the tank nodes held to vdd, as in the tuning bench. The detuned case has its own transient and tail noise, and shares the tank's R, Q and gamma, which a capacitance at the common-mode node cs does not change in the small-signal analysis.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (run N, tt, extracted core)
     - cs tuned
     - cs detuned
     - Unit
   * - cs resonance over twice the oscillation frequency
     - 1.011
     - 0.574
     -
   * - Oscillation frequency f0
     - 2.476
     - 2.472
     - GHz
   * - Amplitude V0, peak differential
     - 0.797
     - 0.956
     - V
   * - Tank resistance R, differential
     - 267
     - 267
     - ohm
   * - Tank Q
     - 8.57
     - 8.57
     -
   * - Pair noise factor gamma
     - 0.86
     - 0.86
     -
   * - Tail noise at cs near 2 f0
     - 5.65
     - 5.66
     - pA/rtHz
   * - Commutation coefficient c2
     - 0.740
     - 0.812
     -
   * - Tail share F_tail
     - 0.070
     - 0.085
     -
   * - Noise factor F
     - 1.93
     - 1.95
     -
   * - Tank term at 1 MHz
     - -125.5
     - -127.1
     - dBc/Hz
   * - Varactor control term at 1 MHz
     - -122.0
     - -122.0
     - dBc/Hz
   * - Phase noise at 1 MHz, estimate
     - -120.4
     - -120.8
     - dBc/Hz

The estimate meets the stretch row of -112 dBc/Hz with 8 dB to spare. The varactor control term is larger than the tank term. It comes from R_TUNE (2.2 nV/rtHz), the 1 MOhm rhigh feeds of the channels (1.35 nV/rtHz each at 1 MHz) and the mirror devices behind vvar, through a slope of 363 MHz/V. The vtune source adds to it in the same way, so it must be quiet: the 1 kOhm driver of the testbench alone would give -119.9 dBc/Hz.

In the noise table of run N at cs, C_TAIL keeps the mirror's noise near 2 f0 to 1.7 pA/rtHz, under the 5.3 pA/rtHz of the tail inductor's own series resistance, so the tail adds only 7 to 9% to the noise factor. The detuned estimate is 0.4 dB lower in run N, because its amplitude in the transient is 20% larger, although its pair switches harder (c2 of 0.812 against 0.740) and passes more of the tail noise. This is a limit of the estimate and not a measured benefit of detuning: it takes the pair's share from the general result for a current-biased pair, which a capacitance at cs violates at 2 f0, and it leaves out the pair's loading of the tank in triode and the longer balanced interval with a capacitive cs, which are what the resonance removes in Hegazi, Sjöland and Abidi's analysis. A periodic noise analysis would be needed to show them.

The kit's poly resistors make noise in .noise. The bench feeds one rppd and one rhigh resistor alone from a current source, and their noise at 1 MHz read 1.00 and 0.99 of 4kT/R in run N, so the thermal noise of R_FILT, the channel feeds and the other poly resistors is in the estimate.

Power-down
----------

With en low the bias legs, the tail mirror (through power-down switches under M_TAIL and M_TD in the same 1:40 ratio), the buffer and the divider are off, filt is pulled to vss, and the vvar follower's drain opens, so the varactor channels keep their charge for the next wake-up. iref is still sunk to vss. With tm low the counter is held in reset and divclk is held low, and its cells leak on vddd. Its clock tree is built from sg13g2_buf_1, its ports have no buffers and its shift register has no enable, because each buffer and mux2 leaks there.

The powerdown bench (``benches/powerdown.sp``) simulates the analog blocks with the extracted core and the routed counter's 120 cells, each the kit's transistor netlist, with the reference applied. It reads vdd and vddd from the power-down operating point at band 0 and 3, vtune 0.1 and 1.0 V and both tclk levels, and 2 us after en falls from the enabled operating point. The worst at ff_hot in run N is 1.90 uA, 0.896 uA on vdd 2 us after en falls and 1.003 uA on vddd with tclk low. At tt the macro draws at most 0.18 uA.

Supply pushing
--------------

At the nominal setting at tt, with vtune driven through 1 kOhm and 10 pF at the pin, the frequency is 2.4841 GHz at 1.08 V, 2.4755 GHz at 1.20 V and 2.4685 GHz at 1.32 V (run PU2, extracted core), a pushing of -65 MHz/V. The corners in the tuning table above include the supply, because ss_cold runs at 1.08 V and ff_hot at 1.32 V.

Test mode
---------

tm high powers the divider and the CML-to-CMOS converter and starts one count. en must rise no later than tm, because the counter waits only 24 tclk cycles (600 ns) before its gate opens. tm low resets the counter logic asynchronously, and its release is synchronised to tclk by two flip-flops. A count is read once per rise of tm.

The counter, ``rtl/huitone_count.sv``, is a 9-bit Fibonacci LFSR (x^9 + x^5 + 1) that advances on every rising edge of divclk, the tank frequency divided by four, while the gate is high. The sequence is as follows, counting rising tclk edges from the rise of tm:

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - tclk edge
     - Event
   * - 2
     - reset released, the sequencer counts from 0
   * - 26
     - gate opens for exactly 16 tclk cycles (400 ns), synchronised to divclk by two flip-flops
   * - 42
     - gate closes
   * - 45
     - the frozen LFSR state is copied into the shift register, three cycles after the gate closes
   * - 46 to 54
     - tvalid high and tdo valid at these edges, nine bits with the most significant first
   * - after 54
     - tvalid and tdo stay low until tm falls

tdo and tvalid change on the falling edge of tclk, so the tester samples both on the rising edge. The LFSR starts from the seed 0x1FF, and each step shifts left with the new bit 0 equal to bit 8 XOR bit 4. The count is the number of steps from the seed to the state read out, which a tester finds by stepping the LFSR from the seed until it matches (at most 511 steps). The count is the tank frequency times 100 ns, 235 to 255 in the specification's band and 202 to 281 at the band ends of ss_cold and ff_hot (run CE2).

::

   edge       1   2       26  27      41  42      45  46  47      54  55
   tclk    ___|‾|_|‾|_ ~  |‾|_|‾|_ ~  |‾|_|‾|_ ~  |‾|_|‾|_|‾|_ ~  |‾|_|‾|_
   tm      _|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   gate    _______________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|_______________________________
   tvalid  _________________________________________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|_____
   tdo     _________________________________________X===X===X=======X_____
                                                      b8  b7  ...     b0

The gate is internal and is drawn for reference. A tilde marks cycles left out.

The count has been checked against the frequency measured from the tank over the gate window, on transistors with the logic in d_cosim, at the nominal setting at every corner (row count, at most 1 count, worst 0.29 in run N) and at both band ends at ss_cold and ff_hot (run CE2 of ``make count_ends``, extracted core):

.. list-table::
   :header-rows: 1
   :widths: 16 26 16 16 14 12

   * - Corner
     - Setting
     - Tank, GHz
     - Expected count
     - Count read
     - Error
   * - ss_cold
     - band 3, vtune 0.1 V
     - 2.0182
     - 201.82
     - 201
     - 0.82
   * - ff_hot
     - band 3, vtune 0.1 V
     - 2.1917
     - 219.18
     - 219
     - 0.18
   * - ss_cold
     - band 0, vtune 1.0 V
     - 2.6196
     - 261.96
     - 262
     - 0.04
   * - ff_hot
     - band 0, vtune 1.0 V
     - 2.8141
     - 281.41
     - 282
     - 0.59

Coil and tail inductor
----------------------

The coil and the tail inductor are outside the drawn core. The macro's netlist carries lumped models of them (``spice/huitone_coil.sp`` and ``spice/huitone_tail_inductor.sp``), and every figure in this datasheet assumes parts with these values.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Part
     - Requirement
   * - tank coil
     - 2 nH differential between tank_p and tank_n with its centre tap on vdd, Q of 10 at 2.45 GHz (1.54 ohm in series with each 1 nH half)
   * - tail inductor
     - 2.65 nH between tail and cs, Q of 8 at 4.9 GHz (10.2 ohm in series). With the 0.25 pF MIM at cs and the pair it resonates cs at 0.9 to 1.1 times twice the nominal frequency with the tank nodes held to vdd (row tail_tuned)

A coil of lower Q lowers the tank resistance, the amplitude and the start-up margin, and raises the phase noise through R, Q and V0 in Leeson's form above. The tail inductor must keep the resonance at cs within the tail_tuned row with the parasitics of its own connection.

Layout
------

The core (pair, varactors with R_TUNE, band units, C_FIX, tail mirror with its power-down switches, C_TAIL, the MIM at cs and C_FILT) is drawn from the kit's PCells and measures 238 x 230 um. The pair is a common-centroid cross-quad with dummies, M_TD sits interdigitated at the centroid of M_TAIL, and the varactors, coupling MIMs and band units are mirrored about the tank's axis. The tank pins are on TopMetal1 at the top edge, 48 um apart, where the coil sits. The bias, buffer, divider and counter are not drawn yet. The core is not drawn for wiring resistance yet: on Magic's RC extraction the tank's load at tt, band 0 and vtune 0.1 V is 2.73 mS against 0.04 mS capacitance-only, beside about 3.4 mS of the coil, most of it in the 140 um line that joins the two varactors' gates (run RC1). Every figure in this datasheet comes from the capacitance-only netlist.

.. image:: huitone_core.png
   :alt: drawn core

Real-number model
-----------------

``model/huitone.sv`` is a real-number SystemVerilog model of the macro with the pins of its top level, for the chip's own simulations in Verilator or Icarus. The frequency is that of the 2 nH coil, with its series resistance, against a capacitance for each band code and two varactor branches, each a coupling MIM in series with a channel that keeps its charge over the cycle, solved over the tank swing. The amplitude is 2/pi times the tail current into the tank's losses, limited by the supply. The start-up envelope is the tail current's delay and rise, then growth from a kT/C floor. The supply current ramps between its power-down and enabled values with the tail current, and divclk is the tank divided by four, held low unless tm and en are high and the buffer output exceeds the first divider stage's 0.14 V offset. The counter is ``rtl/huitone_count.sv`` itself.

The model bench fits the parameters at tt from block simulations of the extracted core, the bias, the coil and the buffer, and compares the model with the whole macro on transistors, with vtune driven through 1 kOhm and 10 pF at the pin (run N). The parameters' defaults in ``model/huitone.sv`` are that fit. Its varactor branches see the tank's differential swing alone, which is what the gates see when they follow the channels' common mode, as R_TUNE lets them, so the comparison holds whatever holds the pin at RF.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - Model
     - Transistors
     - Unit
   * - Worst frequency error, every band code at vtune 0.1, 0.55 and 1.0 V
     - 0.43
     -
     - percent
   * - Smallest band overlap inside 2.35 to 2.55 GHz
     - 145.8
     - 141.7
     - MHz
   * - Smallest step between adjacent band codes
     - 85.2
     - 86.1
     - MHz
   * - Smallest tank amplitude, peak differential
     - 566
     - 571
     - mV
   * - Smallest buffer output, peak differential
     - 513
     - 536
     - mV
   * - Tank rise from 10% to 90% of final amplitude, from the operating point
     - 4.38
     - 5.25
     - ns
   * - Power-down current of the blocks it simulates
     - 0.0135
     - 0.0135
     - uA

The model's start-up from enable is 130.6 ns at tt, against 147 ns on transistors in the startup bench (run N). Over 100 noise seeds the model's start-up moves by less than 0.1 ns, because the tail current's rise sets it (``records/model_startup.txt``). The model holds the varactor channels' charge within a run, so it has no drift over microseconds.

Runs
----

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Run
     - What was run
   * - N
     - ``bash .ci/run`` on a clean clone of commit 0820e42, with ``signoff run`` on both configurations at the four corners, as in the README's results
   * - CE2
     - ``make count_ends`` (``signoff sim -j 2 signoff/count_ends/huitone_count_ends.toml count``) on a clone of commit 0820e42, recorded in ``records/count_ends.txt``. The four runs took 10 to 29 minutes each, sharing the machine with other runs
   * - SW2
     - the sweep bench of ``signoff/sweep/huitone_sweep.toml`` (``make plots``) at tt, ss_cold and ff_hot on a clone of commit c55bcb6, whose analog blocks are those of 0820e42, 20 settings a corner, each 16 ns from the operating point after a charge kick on the tank, the frequency over the last 8 ns
   * - PU2
     - the pushing bench of the same configuration (``make plots``) at tt with vdd at 1.08, 1.20 and 1.32 V, on the same clone
   * - SU2
     - ``signoff sim signoff/huitone.toml startup --corner tt`` (``make plots``) on the same clone
   * - RT1
     - scratch copies of the tuning deck at tt, bands 0 and 3 at vtune 0.55 V, 30 ns from the operating point, on the extracted core before R_TUNE and with 200, 300 and 500 Ohm in its place, with the pin on a voltage source, behind 1 kOhm, and behind 1 kOhm with 10 pF (``doc/notes.md``)
   * - RC1
     - a scratch copy of ``signoff/huitone_core.toml`` with parasitics "rc", ``signoff extract``, and an .ac at 2.4 GHz at tt of the core's load between the tank nodes with the tail off, on Magic's RC and capacitance-only netlists of commit c55bcb6 (``doc/notes.md``)
