* huitone_wires: wire-load estimates between the blocks; the core's own wiring is extracted
.subckt huitone_wires tank_p tank_n outp outn cs tail filt tdiode divclk vss
* tank: 200 um each of 6 um top metal from the core's top-edge pins to the
* coil above it and the buffer beside it, 0.1 fF/um
cw_tank_p tank_p vss 20f
cw_tank_n tank_n vss 20f
* buffer to mixer and divider, 150 um of metal 3
cw_out_p outp vss 15f
cw_out_n outn vss 15f
* divided clock to the counter, 100 um of metal 2
cw_divclk divclk vss 40f
.ends huitone_wires
