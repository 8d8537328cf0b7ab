model blocks: core, tail, buffer and divider as the tank's load, biased from the bias block
.include model_cells.spice
.include model_bias.spice

vsupply vdd 0 {vdd}
.csparam supply={vdd}
vband0 band0 0 0
vband1 band1 0 0
vtune vtune 0 0

* differential drive of 1 V at the tank, on the coil's centre tap
vtank_p tank_p 0 dc {vdd} ac 0.5
vtank_n tank_n 0 dc {vdd} ac 0.5 180

xcore tank_p tank_n vtune band0 band1 vvar_p vvar_n vplate cs tail tdiode filt tail_en vdd 0 huitone_core
xtail tail cs huitone_tail_inductor
xbuffer tank_p tank_n ibuf icm_buf outp outn vdd 0 huitone_buffer
xdivider outp outn idiv den divclk vdd 0 huitone_divider
xwires tank_p tank_n outp outn cs tail filt tdiode divclk 0 huitone_wires
cmixer_p outp 0 100f
cmixer_n outn 0 100f

* bias, with the varactor channels fed through 1 Mohm as in the bias block
vvar vvar 0 {bias_vvar}
rvar_p vvar vvar_p 1meg
rvar_n vvar vvar_n 1meg
vplate vplate 0 {bias_vplate}
vfilt filt 0 {bias_filt}
vtdiode tdiode 0 {bias_tdiode}
vtail_en tail_en 0 {vdd}
vicm icm_buf 0 {bias_icm}
vibuf ibuf 0 {bias_ibuf}
vden den 0 0
vidiv idiv 0 0

* only what the script reads
.save i(vtank_p) i(vtank_n) v(outp) v(outn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* every band code over vtune, with the tail on and then off, so that the
* loss of the load is read apart from the pair's negative conductance
foreach tail 1 0
  if $tail = 0
    alter vfilt dc = 0
  end
  foreach code 0 1 2 3
    if $code = 1 or $code = 3
      alter vband0 dc = $&supply
    else
      alter vband0 dc = 0
    end
    if $code >= 2
      alter vband1 dc = $&supply
    else
      alter vband1 dc = 0
    end
    foreach tune 0.0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1
      alter vtune dc = $tune
      ac lin 1 2.45g 2.45g
      let admittance = (i(vtank_n) - i(vtank_p))/2
      let conductance = real(admittance)
      let susceptance = imag(admittance)
      let output = v(outp) - v(outn)
      let gain = abs(output)
      wrdata model_tank_tail{$tail}_{$code}_{$tune}.txt conductance susceptance gain
      destroy all
    end
  end
end
.endc
.end
