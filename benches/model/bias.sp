model blocks: bias, core, tail, buffer and divider with the tank held at vdd
.include model_cells.spice

.param start=0

vsupply vdd 0 {vdd}
vreference vref 0 {vdd}
ireference vref iref 50u
venable en 0 pwl(0 {start*vdd} 20n {start*vdd} 20.05n {vdd})
vtest tm 0 0
vband0 band0 0 0
vband1 band1 0 0
vtune vtune 0 0.55

* the coil's centre tap, so the tank sits at vdd without oscillating
vtank_p tank_p 0 {vdd}
vtank_n tank_n 0 {vdd}

xcore tank_p tank_n vtune band0 band1 vvar_p vvar_n vplate cs tail tdiode filt tail_en vdd 0 huitone_core
xtail tail tail_sense huitone_tail_inductor
vtail tail_sense cs 0
xbias iref en tm tdiode filt vvar_p vvar_n vplate ibuf icm_buf idiv den tail_en vdd 0 huitone_bias
xbuffer tank_p tank_n ibuf icm_buf outp outn vdd 0 huitone_buffer
xdivider outp outn idiv den divclk vdd 0 huitone_divider
xwires tank_p tank_n outp outn cs tail filt tdiode divclk 0 huitone_wires
cmixer_p outp 0 100f
cmixer_n outn 0 100f

.save i(vtail) i(vsupply) i(vtank_p) i(vtank_n)
.save v(vvar_p) v(vplate) v(filt) v(tdiode) v(cs) v(ibuf) v(icm_buf) v(outp)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* enable from the power-down operating point; the tank is held, so the
* steps stay long while nothing oscillates
tran 0.1n 700n 0 2n
let tail_current = -i(vtail)
let supply_current = -(i(vsupply) + i(vtank_p) + i(vtank_n))
wrdata model_bias_enable.txt tail_current supply_current

* enabled operating point
alterparam start=1
reset
op
let bias_vvar = v(vvar_p)
let bias_vplate = v(vplate)
let bias_filt = v(filt)
let bias_tdiode = v(tdiode)
let bias_cs = v(cs)
let bias_ibuf = v(ibuf)
let bias_icm = v(icm_buf)
let bias_output = v(outp)
let bias_tail = -i(vtail)
let bias_supply = -(i(vsupply) + i(vtank_p) + i(vtank_n))
print bias_vvar bias_vplate bias_filt bias_tdiode bias_cs bias_ibuf bias_icm bias_output bias_tail bias_supply
.endc
.end
