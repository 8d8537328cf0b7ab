huitone tuning sweep, tank frequency over vtune in every band code
.include ../../spice/huitone.sp

.param vdd=1.2
.param code=1 tune=0.55

* supplies and reference
vsupply vdd 0 {vdd}
vreference vref 0 {vdd}
ireference vref iref 50u

* control pins behind a driver's 1 kohm
venable en_src 0 {vdd}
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

* a 1.5 pC kick across the tank starts it near its final amplitude, so 16 ns
* settle it. An .ic of that size would charge the varactor coupling MIMs and
* leave the channels 0.2 V off vvar for microseconds
ikick xdut.tank_n xdut.tank_p dc 0 pulse(0 30m 10p 10p 10p 40p 1)

.options method=trap
.save v(xdut.tank_p) v(xdut.tank_n) v(outp) v(outn) i(vsupply)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

set codes = ( 0 1 2 3 )
set tunings = ( 0.1 0.325 0.55 0.775 1.0 )
foreach band $codes
  foreach tuning $tunings
    alterparam code = $band
    alterparam tune = $tuning
    reset
    tran 4p 16n 8n 8p
    let tank = v(xdut.tank_p) - v(xdut.tank_n)
    let buffer = v(outp) - v(outn)
    let idd = i(vsupply)
    wrdata sweep_band{$band}_vt{$tuning}.txt tank buffer idd
  end
end
.endc
.end
