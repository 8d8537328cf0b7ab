model blocks: buffer driven from the tank at two swings
.include model_cells.spice
.include model_bias.spice

.param swing=1.0

vsupply vdd 0 {vdd}

* peak differential swing at 2.45 GHz on the tank nodes
vtank_p tank_p 0 dc {vdd} sin({vdd} {swing/2} 2.45g)
vtank_n tank_n 0 dc {vdd} sin({vdd} {-swing/2} 2.45g)

xbuffer tank_p tank_n ibuf icm_buf outp outn vdd 0 huitone_buffer
xdivider outp outn idiv den divclk vdd 0 huitone_divider
xwires tank_p tank_n outp outn cs tail filt tdiode divclk 0 huitone_wires
cmixer_p outp 0 100f
cmixer_n outn 0 100f

vicm icm_buf 0 {bias_icm}
vibuf ibuf 0 {bias_ibuf}
vden den 0 0
vidiv idiv 0 0

.save v(outp) v(outn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach swing 0.5 1.0
  alterparam swing = $swing
  reset
  tran 2p 4n 0 4p
  let output = v(outp) - v(outn)
  wrdata model_buffer_{$swing}.txt output
end
.endc
.end
