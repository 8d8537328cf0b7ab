model reference: whole macro at band codes 0 and 1, vtune 0.1, 0.55 and 1.0 V, then power-down
.include model_cells.spice

.param code=0 tune=0.1 enable=1

* supplies and reference
vsupply vdd 0 {vdd}
vreference vref 0 {vdd}
ireference vref iref 50u

* control pins behind a driver's 1 kohm
venable en_src 0 {enable*vdd}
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

* transient simulation is noiseless, so the tank starts from 1 mV
.ic v(xdut.tank_p)={vdd+0.5m} v(xdut.tank_n)={vdd-0.5m}

* as the tuning bench runs it: trap with an 8 ps cap
.options method=trap

.save v(xdut.tank_p) v(xdut.tank_n) v(outp) v(outn) i(vsupply)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

set codes = ( 0 0 0 1 1 1 )
set tunes = ( 0.1 0.55 1.0 0.1 0.55 1.0 )
set names = ( vt0p1 vt0p55 vt1p0 vt0p1 vt0p55 vt1p0 )
let index = 0
foreach code $codes
  let index = index + 1
  set i = "$&index"
  alterparam code = $code
  alterparam tune = $tunes[$i]
  reset

  * 40 ns from the operating point, all kept for the rise of the amplitude
  tran 4p 40n 0 8p
  let tank = v(xdut.tank_p) - v(xdut.tank_n)
  let output = v(outp) - v(outn)
  wrdata model_reference_band{$code}_$names[$i].txt tank output
end

* power-down, from its own operating point
alterparam code = 0
alterparam tune = 0.1
alterparam enable = 0
reset
tran 0.1n 200n 0 2n
let supply_current = -i(vsupply)
wrdata model_reference_powerdown_band0.txt supply_current
.endc
.end
