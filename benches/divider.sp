huitone divider, divide-by-four from the buffer outputs into the counter clock
.include sg13g2_stdcell.spice

* fin = 0 selects the idle case: no input, only the seeded noise. start = 1
* selects the start from power-on: tm rises with the input already running
.param vdd=1.2 vddd=1.2
.param fin=2.45e9
.param vpeak=0.4
.param start=0
.param idle={fin <= 0 ? 1 : 0}
.param tcycle={idle ? 1/2.45e9 : 1/fin}
.param swing={vpeak/2*(1 - idle)}
.param vcm={vdd - 0.25}
.csparam fin={fin}

* supplies, the divider on its own for its current, and reference
vsupply vdd 0 {vdd}
vdivider vdd_div 0 {vdd}
vdigital vddd 0 {vddd}
vreference vref 0 {vdd}
ireference vref iref 50u
venable en_src 0 {vdd}
renable en_src en 1k
* the rise sits off the noise source's 50 ps grid, where a shared breakpoint
* stopped the run with a time step too small
vtest tm_src 0 pwl(0 {start ? 0 : vdd} 1.013n {start ? 0 : vdd} 1.313n {vdd})
rtest tm_src tm 1k

* buffer outputs, vpeak peak differential (the 0.4 V floor) behind 200 ohm per side
vsig_p sig_p 0 dc {vcm} sin({vcm} {swing} {1/tcycle} 0 0 0)
vsig_n sig_n 0 dc {vcm} sin({vcm} {swing} {1/tcycle} 0 0 180)
* 2 mV rms per side, far above the buffer's own noise, starts a divider that
* can run free; trrandom follows the run's seed where trnoise would not
vnoise_p src_p sig_p dc 0 trrandom(2 50p 0 2m 0)
vnoise_n src_n sig_n dc 0 trrandom(2 50p 0 2m 0)
rsrc_p src_p outp 200
rsrc_n src_n outn 200

* mixer inputs and wire to the divider
cmixer_p outp 0 100f
cmixer_n outn 0 100f
cwire_p outp 0 15f
cwire_n outn 0 15f

xbias iref en tm tdiode filt vvar_p vvar_n vplate ibuf icm_buf idiv den tail_en vdd 0 huitone_bias

* the bias legs' own loads, the core's m_td and the buffer's tail diode,
* because with tdiode and ibuf unloaded the bias has no operating point at ss_cold
xmtd tdiode tdiode 0 0 sg13_lv_nmos w=15u l=0.5u ng=2
xbuffer_diode ibuf ibuf 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xdivider outp outn idiv den divclk vdd_div 0 huitone_divider

* counter clock, 100 um of wire to the logic, then what the routed counter puts
* on divclk: 5.8 fF of its own wire and one sg13g2_buf_1, the root of a clock
* tree that feeds eleven flip-flop clock pins of 2.4 to 2.8 fF and its wire
cwire_divclk divclk 0 40f
cwire_logic divclk 0 5.8f
xclock_root clock_tree divclk vddd 0 sg13g2_buf_1
ctree clock_tree 0 41f

* settle 24 input cycles, then keep 64. with no input, one mismatch sample at
* ss_cold switched divclk once while settling, 14 ns after the kick below, so
* the idle case settles for 40 ns, well inside the 600 ns that the counter
* waits before its gate opens. from power-on the clock common modes charge
* through their 26 kohm feeds, and the divider picks up 37 to 80 ns after tm
* rises at the four corners, so that case settles for 100 ns and keeps 32
.param settle={idle ? 40n : start ? 100n : 24*tcycle}
.param window={start ? 32 : 64}
* the run ends 13 ps past the window, off the noise source's 50 ps grid: at
* 2.2 GHz the window ended on a noise sample, and four mismatch samples stopped
* there with a time step too small
.tran {tcycle/50} {settle + window*tcycle + 13p} {settle} {tcycle/20}

* a 20 mV kick on both stages stands in for the mismatch of a real part,
* because clock noise alone never breaks the symmetry of a simulated latch.
* from power-on there is no kick: the unpowered latches rest at vdd
.param kick={start ? 0 : 0.02}
.param rest={start ? 0 : 0.15}
.ic v(xdivider.s1_p)={vdd - rest + kick/2} v(xdivider.s1_n)={vdd - rest - kick/2} v(xdivider.s2_p)={vdd - rest + kick/2} v(xdivider.s2_n)={vdd - rest - kick/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(divclk) v(vddd) vdivider#branch
run
meas tran i_divider avg i(vdivider)
let divider_ma = -1000*i_divider
print divider_ma
let vin = v(outp) - v(outn)
let clock = v(divclk)
let supply = v(vddd)
let frequency = 0*vin + fin
wrdata divider.dat vin clock frequency supply
.endc

.end
