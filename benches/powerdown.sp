huitone power-down current, en and tm low, from power-down and after enable, the counter's cells on transistors
.include ../spice/huitone.sp
.include $ROOT/build/counter/huitone_count_cells.sp

.param vdd=1.2
.param code=0 tune=0.1 clock=0
.param start_level=0
.csparam supply={vdd}
.csparam logic={vddd}

* supplies and reference, which stays on in power-down
vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}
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
vtune tune_src 0 {tune}
rtune tune_src vtune 1k
* the loop filter's capacitance, which holds the pin at rf
cloop vtune 0 10p

* tester clock held at either level through 50 ohm, tester inputs on the
* outputs
vclock clock_src 0 {clock*vddd}
rclock clock_src tclk 50
ctester_tdo tdo 0 10f
ctester_tvalid tvalid 0 10f

xdut vdd vddd 0 en tm band0 band1 vtune iref outp outn tclk tdo tvalid huitone_transistors

* mixer inputs
cmixer_p outp 0 100f
cmixer_n outn 0 100f

* a save inside the control block is dropped by every reset, so that every
* vector would be kept
.save i(vsupply) i(vlogic)

* klu: with the counter's cells the default solver spent 118 ms on each of the
* 1,600 factorizations of an operating point at ss_cold, klu 0.6 ms
.options klu

.control
set num_threads=1

* from the power-down operating point, over band code, vtune and the tclk
* level. Each current comes from a transient, because a failed operating
* point would silently fall back to one, and the sources are altered in
* place, so that each run starts from the last one's solution
set band0s = ( 0 1 1 0 )
set band1s = ( 0 1 1 0 )
set tunes = ( 0.1 0.1 1.0 1.0 )
set clocks = ( 0 1 0 1 )
let index = 0
foreach tune $tunes
  let index = index + 1
  set i = "$&index"
  let level = $&supply * $band0s[$i]
  alter vband0 dc = $&level
  let level = $&supply * $band1s[$i]
  alter vband1 dc = $&level
  alter vtune dc = $tune
  let level = $&logic * $clocks[$i]
  alter vclock dc = $&level
  tran 1n 40n 0 5n
  meas tran idd_mean avg i(vsupply) from=20n to=40n
  meas tran iddd_mean avg i(vlogic) from=20n to=40n
  let i_vdd_ua = -idd_mean*1e6
  let i_vddd_ua = -iddd_mean*1e6
  let i_macro_ua = i_vdd_ua + i_vddd_ua
  print i_vdd_ua i_vddd_ua i_macro_ua
end

* 2 us after en falls at 50 ns from the enabled operating point, at both
* band ends and tclk levels. The tank is not kicked into running, which
* takes picosecond steps through the counter's cells: where a paced 1 mV
* kick let it reach 0.98 V on each node before en fell, the vdd current
* 2 us later was 0.04% lower (ff_hot, band 0, the macro without its counter)
set codes = ( 0 3 )
set clocks = ( 0 1 )
let index = 0
foreach code $codes
  let index = index + 1
  set i = "$&index"
  alterparam code = $code
  alterparam tune = 0.1
  alterparam clock = $clocks[$i]
  alterparam start_level = 1
  reset
  tran 1n 2.15u 0 5n
  meas tran idd_mean avg i(vsupply) from=2.05u to=2.15u
  meas tran iddd_mean avg i(vlogic) from=2.05u to=2.15u
  let i_vdd_ua = -idd_mean*1e6
  let i_vddd_ua = -iddd_mean*1e6
  let i_macro_ua = i_vdd_ua + i_vddd_ua
  print i_vdd_ua i_vddd_ua i_macro_ua
end
.endc
.end
