* huitone_wires: wire-load estimates for the blocks not yet drawn
.subckt huitone_wires tank_p tank_n outp outn cs tail filt tdiode divclk vss
* tank: 2 x 250 um of 6 um top metal to the coil and buffer, 0.1 fF/um
cw_tank_p tank_p vss 50f
cw_tank_n tank_n vss 50f
* buffer to mixer and divider, 150 um of metal 3
cw_out_p outp vss 15f
cw_out_n outn vss 15f
* tail network, short and wide
cw_cs cs vss 10f
cw_tail tail vss 10f
cw_filt filt vss 5f
cw_tdiode tdiode vss 5f
* divided clock to eleven counter clock pins, 100 um of metal 2
cw_divclk divclk vss 40f
.ends huitone_wires
