* huitone: the macro, analog blocks with wire-load estimates and the counter
* the blocks themselves come from signoff's cell list
.include huitone_wires.sp

.subckt huitone_analog vdd vss en tm band0 band1 vtune iref outp outn divclk
xcore tank_p tank_n vtune band0 band1 vvar_p vvar_n vplate cs tail tdiode filt tail_en vdd vss huitone_core
xcoil tank_p tank_n vdd huitone_coil
xtail tail cs huitone_tail_inductor
xbias iref en tm tdiode filt vvar_p vvar_n vplate ibuf icm_buf idiv den tail_en vdd vss huitone_bias
xbuffer tank_p tank_n ibuf icm_buf outp outn vdd vss huitone_buffer
xdivider outp outn idiv den divclk vdd vss huitone_divider
xwires tank_p tank_n outp outn cs tail filt tdiode divclk vss huitone_wires
.ends huitone_analog

.subckt huitone vdd vddd vss en tm band0 band1 vtune iref outp outn tclk tdo tvalid
xanalog vdd vss en tm band0 band1 vtune iref outp outn divclk huitone_analog

* counter logic in d_cosim; the bridges switch at half of vddd with 20 ps
* edges, because the xspice defaults of 1 ns would swallow the 1.4 ns divided clock
a_count_in [tclk tm divclk] [tclk_d tm_d divclk_d] count_in
* the bridge has no input capacitance: the routed counter puts one
* sg13g2_buf_1's input on divclk, 2.5 fF in the kit's fast Liberty and 2.1 fF
* in its slow one, and 5.8 fF of its own wire
cclock_pins divclk vss 8.3f
a_count [tclk_d tm_d divclk_d] [tdo_d tvalid_d] count_logic
a_count_out [tdo_d tvalid_d] [tdo tvalid] count_out
.model count_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=20p fall_delay=20p
.model count_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=20p t_fall=20p
.model count_logic d_cosim simulation="$ROOT/build/cosim/huitone_count.so" delay=20p
.ends huitone

* the macro with the counter's routed cells on transistors in place of
* d_cosim, for the benches that read its supply currents; the deck includes
* the cells from build/counter (make counter). The routed counter's own wire
* on divclk is 5.8 fF
.subckt huitone_transistors vdd vddd vss en tm band0 band1 vtune iref outp outn tclk tdo tvalid
xanalog vdd vss en tm band0 band1 vtune iref outp outn divclk huitone_analog
xcounter tclk tm divclk tdo tvalid vddd vss huitone_count_cells
cclock_wire divclk vss 5.8f
.ends huitone_transistors
