huitone startup, enable to full tank amplitude from power-down and after short sleeps
.include ../spice/huitone.sp

.param vdd=1.2
.param code=3 tune=0.1
.param start_level=0 fall=1n rise=5n

* supplies and reference
vsupply vdd 0 {vdd}
vreference vref 0 {vdd}
ireference vref iref 50u

* enable with 50 ps edges behind a driver's 1 kohm
venable en_src 0 pwl(0 {start_level*vdd} {fall} {start_level*vdd} {fall+50p} 0 {rise} 0 {rise+50p} {vdd})
renable en_src en 1k
vtest tm_src 0 0
rtest tm_src tm 1k
vband0 band0_src 0 {vdd*(code-2*floor(code/2))}
rband0 band0_src band0 1k
vband1 band1_src 0 {vdd*floor(code/2)}
rband1 band1_src band1 1k
vtune tune_src 0 {tune}
rtune tune_src vtune 1k
* the loop filter's capacitance, which holds the pin at rf
cloop vtune 0 10p

xdut vdd 0 en tm band0 band1 vtune iref outp outn divclk huitone_analog

* mixer inputs
cmixer_p outp 0 100f
cmixer_n outn 0 100f

* tank noise, 4kT/Rp with Rp of 300 ohm and a noise factor of 2, about
* 10 pA/rtHz, as a sum of 180 sines at random frequencies and phases between
* 1.6 and 3.4 GHz; without it a tank that waits for its tail current starts
* only from round-off. A trrandom source put a breakpoint at every sample, which
* cost a third of the run through the sleeps. The noise is gated by en, so that
* a dead tank does not ring on it through a sleep, and so is the sine in the
* same subcircuit that holds the time step short while the tank grows from noise
.include tank_noise.sp
xnoise xdut.tank_p xdut.tank_n en 0 tank_noise level={vdd}

* transient simulation is noiseless, so the tank starts from 1 mV
.ic v(xdut.tank_p)={vdd+0.5m} v(xdut.tank_n)={vdd-0.5m}

* trap in place of the configuration's gear, for cost, and closer to a
* 5 ps, reltol 1e-5 reference in frequency and amplitude
.options method=trap

* a save inside the control block is dropped by every reset, so the list is a card
.save v(xdut.tank_p) v(xdut.tank_n) v(en) v(xdut.filt) v(xdut.xbias.fc)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* steady references from the enabled operating point, then wake-ups from
* power-down, then sleeps of 10 ns, 150 ns and 2 us from the running state.
* each wake-up runs 545 ns, past the frequency window that ends 520 ns
* after en rises
set files = ( steady_band3_vt0.1.txt steady_band0_vt1.0.txt startup_fresh_band3_vt0.1.txt startup_fresh_band0_vt1.0.txt startup_sleep10n.txt startup_sleep150n.txt startup_sleep2u.txt )
set codes = ( 3 0 3 0 3 3 3 )
set tunes = ( 0.1 1.0 0.1 1.0 0.1 0.1 0.1 )
set starts = ( 1 1 0 0 1 1 1 )
set falls = ( 1u 1u 1n 1n 40n 40n 40n )
set rises = ( 2u 2u 5n 5n 50n 190n 2.04u )
set stops = ( 40n 40n 550n 550n 595n 735n 2.585u )
let index = 0
foreach file $files
  let index = index + 1
  set i = "$&index"
  alterparam code = $codes[$i]
  alterparam tune = $tunes[$i]
  alterparam start_level = $starts[$i]
  alterparam fall = $falls[$i]
  alterparam rise = $rises[$i]
  reset

  * envelope steps; the tank sets the step while it runs, and the noise
  * samples bound it through a sleep
  tran 15p $stops[$i] 0 200p

  let tank = v(xdut.tank_p) - v(xdut.tank_n)
  let filt = v(xdut.filt)
  let fc = v(xdut.xbias.fc)
  wrdata $file tank en filt fc
end
.endc
.end
