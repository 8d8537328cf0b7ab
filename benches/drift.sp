huitone drift, tank amplitude and frequency over 10 us after enable against the steady reference
.include ../spice/huitone.sp

.param vdd=1.2
.param code=3 tune=0.1
.param start_level=0

* supplies and reference
vsupply vdd 0 {vdd}
vreference vref 0 {vdd}
ireference vref iref 50u

* enable at 5 ns with a 50 ps edge behind a driver's 1 kohm
venable en_src 0 pwl(0 {start_level*vdd} 5n {start_level*vdd} 5.05n {vdd})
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

* seeded tank noise as in the startup bench
inoise 0 noise dc 0 trrandom(2 200p 0 0.775u 0)
rnoise noise 0 1
bnoise xdut.tank_p xdut.tank_n i = v(noise) * v(en) / {vdd}

* transient simulation is noiseless, so the tank starts from 1 mV
.ic v(xdut.tank_p)={vdd+0.5m} v(xdut.tank_n)={vdd-0.5m}

* trap as in the startup bench
.options method=trap

* a save inside the control block is dropped by every reset, so the list is a card
.save v(xdut.tank_p) v(xdut.tank_n) v(en) v(xdut.filt) v(xdut.vvar_p) v(xdut.vvar_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the startup bench's steady reference, 40 ns from the enabled operating
* point, then 10 us from power-down, enabled at 5 ns
set files = ( steady_band3_vt0.1.txt steady_band0_vt1.0.txt drift_band3_vt0.1.txt drift_band0_vt1.0.txt )
set codes = ( 3 0 3 0 )
set tunes = ( 0.1 1.0 0.1 1.0 )
set starts = ( 1 1 0 0 )
set stops = ( 40n 40n 10.045u 10.045u )
let index = 0
foreach file $files
  let index = index + 1
  set i = "$&index"
  alterparam code = $codes[$i]
  alterparam tune = $tunes[$i]
  alterparam start_level = $starts[$i]
  reset

  tran 15p $stops[$i] 0 200p

  let tank = v(xdut.tank_p) - v(xdut.tank_n)
  let filt = v(xdut.filt)
  let vvar_p = v(xdut.vvar_p)
  let vvar_n = v(xdut.vvar_n)
  wrdata $file tank en filt vvar_p vvar_n
end
.endc
.end
