huitone tuning, whole macro enabled over band codes and vtune ends
.include ../spice/huitone.sp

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

* tail resonance: a unit current into cs, with the tank nodes held to vdd
* only in the .ac, so that the pair shows its conductance and capacitance
* at cs and not the coil's common-mode inductance behind its gates
.param hold=0
iprobe 0 xdut.cs dc 0 ac 1
chold_p xdut.tank_p vdd {hold}
chold_n xdut.tank_n vdd {hold}

* transient simulation is noiseless, so the tank starts from 1 mV
.ic v(xdut.tank_p)={vdd+0.5m} v(xdut.tank_n)={vdd-0.5m}

* trap with an 8 ps cap in place of the configuration's gear at a fixed 4 ps:
* at tt, bands 0 and 3, it read the same frequency and swing in 59% of the
* time, 4 and 2 MHz under a 1 ps, reltol 1e-5 run
.options method=trap

* only what the script reads
.save v(xdut.tank_p) v(xdut.tank_n) v(xdut.cs) v(outp) v(outn) i(vsupply)
.save v(xdut.vvar_p) v(xdut.vvar_n) v(xdut.xcore.vtune_gate) v(band0) v(band1)
.save v(xdut.xcore.xband0_plate_p) v(xdut.xcore.xband0_plate_n)
.save v(xdut.xcore.xband1a_plate_p) v(xdut.xcore.xband1a_plate_n)
.save v(xdut.xcore.xband1b_plate_p) v(xdut.xcore.xband1b_plate_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

set files = ( tuning_band0_vt0.1.txt tuning_band0_vt1.0.txt tuning_band1_vt0.1.txt tuning_band1_vt1.0.txt tuning_band2_vt0.1.txt tuning_band2_vt1.0.txt tuning_band3_vt0.1.txt tuning_band3_vt1.0.txt tuning_band1_vt0.55.txt )
set codes = ( 0 0 1 1 2 2 3 3 1 )
set tunes = ( 0.1 1.0 0.1 1.0 0.1 1.0 0.1 1.0 0.55 )
let index = 0
foreach file $files
  let index = index + 1
  set i = "$&index"
  alterparam code = $codes[$i]
  alterparam tune = $tunes[$i]
  reset

  * 40 ns from the operating point, the last 20 ns kept
  tran 4p 40n 20n 8p

  let tank_p = v(xdut.tank_p)
  let tank_n = v(xdut.tank_n)
  let cs = v(xdut.cs)
  let idd = i(vsupply)
  let vvar_p = v(xdut.vvar_p)
  let vvar_n = v(xdut.vvar_n)
  let vtune_gate = v(xdut.xcore.vtune_gate)
  let plate_p_0 = v(xdut.xcore.xband0_plate_p)
  let plate_n_0 = v(xdut.xcore.xband0_plate_n)
  let gate_0 = v(band0)
  let plate_p_1a = v(xdut.xcore.xband1a_plate_p)
  let plate_n_1a = v(xdut.xcore.xband1a_plate_n)
  let gate_1a = v(band1)
  let plate_p_1b = v(xdut.xcore.xband1b_plate_p)
  let plate_n_1b = v(xdut.xcore.xband1b_plate_n)
  let gate_1b = v(band1)
  wrdata $file tank_p tank_n cs outp outn idd vvar_p vvar_n vtune_gate plate_p_0 plate_n_0 gate_0 plate_p_1a plate_n_1a gate_1a plate_p_1b plate_n_1b gate_1b
end

* tail resonance at the nominal setting, from the operating point
alterparam code=1
alterparam tune=0.55
alterparam hold=1u
reset
op
ac lin 801 2g 10g
let admittance = 1/v(xdut.cs)
let y_real = real(admittance)
let y_imag = imag(admittance)
wrdata tuning_cs_ac.txt y_real y_imag
.endc
.end
