huitone power-down current, en low from power-down and after running
.include ../spice/huitone.sp

.param vdd=1.2
.param code=0
.param start_level=0

* supplies and reference, which stays on in power-down
vsupply vdd 0 {vdd}
vreference vref 0 {vdd}
ireference vref iref 50u

* enable falls at 50 ns where the macro starts enabled
venable en_src 0 pwl(0 {start_level*vdd} 50n {start_level*vdd} 50.05n 0)
renable en_src en 1k
vtest tm_src 0 0
rtest tm_src tm 1k
vband0 band0_src 0 {vdd*(code-2*floor(code/2))}
rband0 band0_src band0 1k
vband1 band1_src 0 {vdd*floor(code/2)}
rband1 band1_src band1 1k
vtune tune_src 0 0.1
rtune tune_src vtune 1k
* the loop filter's capacitance, which holds the pin at rf
cloop vtune 0 10p

xdut vdd 0 en tm band0 band1 vtune iref outp outn divclk huitone_analog

* mixer inputs
cmixer_p outp 0 100f
cmixer_n outn 0 100f

.ic v(xdut.tank_p)={vdd+0.5m} v(xdut.tank_n)={vdd-0.5m}

* a save inside the control block is dropped by every reset, so that every
* vector would be kept
.save i(vsupply)

.control
set num_threads=1
set codes = ( 0 3 0 3 )
set starts = ( 0 0 1 1 )
let index = 0
foreach code $codes
  let index = index + 1
  set i = "$&index"
  alterparam code = $code
  alterparam start_level = $starts[$i]
  reset

  * current from a transient, because a failed operating point would
  * silently fall back to one; 2 us after en falls where it ran first
  tran 50p 2.15u 0 1n
  meas tran idd_mean avg i(vsupply) from=2.05u to=2.15u
  let i_vdd_ua = -idd_mean*1e6
  print i_vdd_ua
end
.endc
.end
