huitone count logic in d_cosim against a divided clock of known frequency

.param vddd=1.2
.param divclk_freq=612.5e6
.param divclk_period={1/divclk_freq}

* tester and divider stand-ins
* divclk starts long after tm rises, as with a slow oscillator start, so the
* lfsr seed can come only from the reset held by tm from time zero
vtclk tclk 0 pulse(0 {vddd} 12.5n 100p 100p 12.4n 25n)
vtm tm 0 pulse(0 {vddd} 50n 100p 100p 10u 20u)
vdivclk divclk 0 pulse(0 {vddd} 300n 50p 50p {divclk_period/2-50p} {divclk_period})

* counter
a_in [tclk tm divclk] [tclk_d tm_d divclk_d] logic_in
a_count [tclk_d tm_d divclk_d] [tdo_d tvalid_d] counter_model
a_out [tdo_d tvalid_d] [tdo tvalid] logic_out
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=20p fall_delay=20p
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=20p t_fall=20p
.model counter_model d_cosim simulation="$ROOT/build/cosim/huitone_count.so" delay=20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 1450n
* the decoder reads divclk as its tank column, divided by four
let tank = v(divclk)
wrdata count_wave.txt tank v(tclk) v(tm) v(tdo) v(tvalid)
.endc

.end
