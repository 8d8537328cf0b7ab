huitone phase noise at 1 MHz, an estimate from .noise at the operating point and the tank amplitude of a transient
.include ../spice/huitone.sp

.param vdd=1.2
.param code=1 tune=0.55
.param c_detune=0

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

* small-signal probes, idle in the transient: a differential current into
* the tank and a current into cs
itank xdut.tank_n xdut.tank_p dc 0 ac 1
iprobe 0 xdut.cs dc 0 ac 1

* detuning capacitance at cs, 1 aF when off because ngspice refuses 0
cdetune xdut.cs 0 {max(c_detune, 1e-18)}

* the tank nodes held to vdd for the small-signal runs at cs alone, as in the
* tuning bench, so that cs shows the pair and not the coil's common-mode
* inductance behind its gates
.param hold=0
chold_p xdut.tank_p vdd {max(hold, 1e-18)}
chold_n xdut.tank_n vdd {max(hold, 1e-18)}

* the varactors' control, their gates against the mean of both channels,
* which moves the frequency by kvco
bcontrol control 0 v = v(xdut.xcore.vtune_gate) - (v(xdut.vvar_p) + v(xdut.vvar_n)) / 2

* the kit's poly resistors alone, for their own noise against 4kT/R
xrppd_check rppd_check 0 0 rppd w=1u l=20u b=0
irppd_check 0 rppd_check dc 0 ac 1
xrhigh_check rhigh_check 0 0 rhigh w=0.5u l=34u b=9
irhigh_check 0 rhigh_check dc 0 ac 1

* a 1.5 pC kick across the tank starts it near its final amplitude, so 16 ns
* settle it. An .ic of that size would charge the varactor coupling MIMs and
* leave the channels 0.2 V off vvar for microseconds
ikick xdut.tank_n xdut.tank_p dc 0 pulse(0 30m 10p 10p 10p 40p 1)

.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set filetype=ascii

* KLU gives wrong .noise results, so the sparse solver is used throughout
option sparse

* settled tank and the pair's transconductances at the nominal setting, with
* cs tuned and detuned, and at vtune 50 mV either side for kvco. The save
* list holds for the transients alone, because reset drops it
set files = ( tuned detuned kvco_vt0.5 kvco_vt0.6 )
set detunes = ( 0 1p 0 0 )
set tunings = ( 0.55 0.55 0.5 0.6 )
let index = 0
foreach file $files
  let index = index + 1
  set i = "$&index"
  alterparam c_detune = $detunes[$i]
  alterparam tune = $tunings[$i]
  reset
  save v(xdut.tank_p) v(xdut.tank_n)
  save @n.xdut.xcore.xm1.nsg13_lv_nmos[gm] @n.xdut.xcore.xm2.nsg13_lv_nmos[gm]
  tran 4p 16n 8n 8p
  let tank = v(xdut.tank_p) - v(xdut.tank_n)
  let gm1 = @n.xdut.xcore.xm1.nsg13_lv_nmos[gm]
  let gm2 = @n.xdut.xcore.xm2.nsg13_lv_nmos[gm]
  wrdata phasenoise_{$file}_tank.txt tank gm1 gm2
end

* admittance and tail noise at cs near 2 f0, tuned and detuned; each noise
* run leaves its spectra in noise1 once the older plots are gone
alterparam tune = 0.55
alterparam hold = 1u
set cases = ( tuned detuned )
set detunes = ( 0 1p )
let index = 0
foreach case $cases
  let index = index + 1
  set i = "$&index"
  alterparam c_detune = $detunes[$i]
  reset
  op
  ac lin 401 2g 10g
  let admittance = 1/v(xdut.cs)
  let y_real = real(admittance)
  let y_imag = imag(admittance)
  wrdata phasenoise_{$case}_cs_ac.txt y_real y_imag
  destroy all
  noise v(xdut.cs) iprobe lin 57 3.6g 6.4g 1
  setplot noise1
  write phasenoise_{$case}_cs_noise.raw all
end

* differential tank admittance and noise near f0
alterparam hold = 0
alterparam c_detune = 0
reset
op
ac lin 701 1.8g 3.2g
let admittance = 1/v(xdut.tank_p, xdut.tank_n)
let y_real = real(admittance)
let y_imag = imag(admittance)
wrdata phasenoise_tank_ac.txt y_real y_imag
destroy all
noise v(xdut.tank_p, xdut.tank_n) itank lin 29 1.8g 3.2g 1
setplot noise1
write phasenoise_tank_noise.raw all

* noise on the varactors' control, and the resistor checks, near 1 MHz
destroy all
noise v(control) itank lin 3 0.9meg 1.1meg 1
setplot noise1
write phasenoise_control_noise.raw all
destroy all
noise v(rppd_check) irppd_check lin 3 0.9meg 1.1meg 1
setplot noise1
write phasenoise_rppd_noise.raw all
destroy all
noise v(rhigh_check) irhigh_check lin 3 0.9meg 1.1meg 1
setplot noise1
write phasenoise_rhigh_noise.raw all
.endc
.end
