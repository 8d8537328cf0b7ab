model blocks: varactor channel capacitance of the core against vtune and channel voltage
.include model_cells.spice
.include model_bias.spice

vsupply vdd 0 {vdd}
vband0 band0 0 0
vband1 band1 0 0
vtune vtune 0 0
vtank_p tank_p 0 {vdd}
vtank_n tank_n 0 {vdd}

* the channels driven directly, so the tank current gives the coupling. They
* swing in opposite phase, as the tank drives them, which leaves the gates
* behind r_tune at an ac ground between the two varactors
vchannel_p vvar_p 0 dc {bias_vvar} ac 0.5
vchannel_n vvar_n 0 dc {bias_vvar} ac 0.5 180

xcore tank_p tank_n vtune band0 band1 vvar_p vvar_n vplate cs tail tdiode filt tail_en vdd 0 huitone_core
xtail tail cs huitone_tail_inductor
vplate vplate 0 {bias_vplate}
vfilt filt 0 {bias_filt}
vtdiode tdiode 0 {bias_tdiode}
vtail_en tail_en 0 {vdd}

* only what the script reads
.save i(vchannel_p) i(vtank_p)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach tune 0.0 0.2 0.4 0.6 0.8 1.0 1.2
  alter vtune dc = $tune
  foreach channel 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1 1.15 1.2 1.25 1.3 1.35 1.4 1.45 1.5 1.55 1.6
    alter vchannel_p dc = $channel
    alter vchannel_n dc = $channel
    ac lin 1 2.45g 2.45g
    let channel_susceptance = imag(-i(vchannel_p)) / 0.5
    let coupling_susceptance = imag(i(vtank_p)) / 0.5
    wrdata model_varactor_{$tune}_{$channel}.txt channel_susceptance coupling_susceptance
    destroy all
  end
end
.endc
.end
