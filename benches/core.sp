huitone core alone with the lumped coil and tail inductor, band ends
.param vdd=1.2
.param code=0 tune=0.1

vsupply vdd 0 {vdd}
xcore tank_p tank_n vtune band0 band1 vvar_p vvar_n vplate cs tail tdiode filt tail_en vdd 0 huitone_core
xcoil tank_p tank_n vdd huitone_coil
xtail_inductor tail cs huitone_tail_inductor

* bench bias in place of the bias block, with its 1 Mohm feeds to filt and the varactor channels
ireference vdd tdiode 100u
rfilt tdiode filt 1meg
vvar var 0 0.75
rvar_p var vvar_p 1meg
rvar_n var vvar_n 1meg
vplate vplate 0 0.6
venable tail_en 0 {vdd}
vband0 band0 0 {vdd*(code-2*floor(code/2))}
vband1 band1 0 {vdd*floor(code/2)}
vtune vtune 0 {tune}

* transient simulation is noiseless, so the tank starts from 1 mV
.ic v(tank_p)={vdd+0.5m} v(tank_n)={vdd-0.5m}
.save v(tank_p) v(tank_n)

.control
set num_threads=1
set codes = ( 0 0 1 1 2 2 3 3 )
set tunes = ( 0.1 1.0 0.1 1.0 0.1 1.0 0.1 1.0 )
set names = ( f_band0_vt0p1_ghz f_band0_vt1p0_ghz f_band1_vt0p1_ghz f_band1_vt1p0_ghz f_band2_vt0p1_ghz f_band2_vt1p0_ghz f_band3_vt0p1_ghz f_band3_vt1p0_ghz )
let count = 0
let index = 0
foreach name $names
  let index = index + 1
  set i = "$&index"
  alterparam code = $codes[$i]
  alterparam tune = $tunes[$i]
  reset

  * 16 ns from the operating point; a setting counts when the last 8 ns swing 0.2 V differential
  tran 10p 16n 8n
  let tank = v(tank_p) - v(tank_n)
  meas tran swing pp tank from=8n to=16n
  if swing > 0.2
    let count = count + 1
    meas tran period trig tank val=0 rise=2 targ tank val=0 rise=12
    let ghz = 10 / period / 1e9
    echo "$name = $&ghz"
  end
end
echo "osc_points = $&count"
.endc
.end
