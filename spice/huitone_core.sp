* huitone_core: cross-coupled nmos pair, ac-coupled pmos varactors, band units, tail filter

* band unit, one mim per tank node and a shared switch between the bottom plates
.subckt huitone_band_unit tank_p tank_n gate vplate vdd vss
* 0.49 pF top plates on the tank, 328 um2
xcap_p tank_p plate_p cap_cmim w=18.1u l=18.1u
xcap_n tank_n plate_n cap_cmim w=18.1u l=18.1u
* 96 um keeps the on-state q of the unit near 40 at 2.4 ghz
xswitch plate_p gate plate_n vss sg13_lv_nmos w=96u l=0.13u ng=24
* plate bias: vss when on for full gate drive, vplate when off so an off
* switch stays under 1.65 V gate to drain; no dc current flows in either state
xbias_p plate_bias gate vplate vdd sg13_lv_pmos w=1u l=0.13u ng=1
xbias_n plate_bias gate vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* 40 kohm charges a plate within about 40 ns and loads the tank by 0.4%
xrplate_p plate_p plate_bias vss rhigh w=0.5u l=13.5u b=0
xrplate_n plate_n plate_bias vss rhigh w=0.5u l=13.5u b=0
.ends huitone_band_unit

.subckt huitone_core tank_p tank_n vtune band0 band1 vvar_p vvar_n vplate cs tail tdiode filt tail_en vdd vss

* cross-coupled pair, about 22 mS each at 2 mA
xm1 tank_p tank_n cs vss sg13_lv_nmos w=64u l=0.13u ng=16
xm2 tank_n tank_p cs vss sg13_lv_nmos w=64u l=0.13u ng=16

* varactor gates behind 290 ohm of their own, so that they ride the
* channels' common-mode ripple at twice the oscillation frequency whatever
* holds the pin. Gates held at rf by the driver ran the tank up to 2.3%
* lower and 21% smaller at mid-range vtune, by an amount that followed the
* driver's impedance. 290 ohm adds 2.2 nV/rtHz at the gates
xrtune vtune vtune_gate vss rppd w=2u l=2u b=0

* varactors, gate on vtune, channel ac-coupled and biased at vvar
* 1.7 pF in inversion per side, a band swing about 1.6 times the unit step
xvar_p vvar_p vtune_gate vvar_p vdd sg13_lv_pmos w=240u l=0.5u ng=48
xvar_n vvar_n vtune_gate vvar_n vdd sg13_lv_pmos w=240u l=0.5u ng=48
* coupling near four times the varactor maximum, 6.7 pF
xcc_p tank_p vvar_p cap_cmim w=66.8u l=66.8u
xcc_n tank_n vvar_n cap_cmim w=66.8u l=66.8u

* band units, code = units switched in
xband0 tank_p tank_n band0 vplate vdd vss huitone_band_unit
xband1a tank_p tank_n band1 vplate vdd vss huitone_band_unit
xband1b tank_p tank_n band1 vplate vdd vss huitone_band_unit

* c_fix, two halves with swapped plates so both tank nodes see one bottom plate
xcfix_a tank_p tank_n cap_cmim w=20.4u l=20.4u
xcfix_b tank_n tank_p cap_cmim w=20.4u l=20.4u

* tail mirror 1:40 at 4 mA, 7.5u x 0.5u fingers, interdigitated in layout;
* 4 mA keeps the pair's drain-source peak under 1.5 V at ff_hot, band 0
xmtd tdiode tdiode td_src vss sg13_lv_nmos w=15u l=0.5u ng=2
xmtail tail filt tail_src vss sg13_lv_nmos w=600u l=0.5u ng=80
* power-down switches under the mirror, 1:40 like the mirror so the ratio
* holds; m_tail alone leaks 12 uA at ff_hot with its gate at vss, and the
* stack of two off devices cuts that by more than ten, for 10 mV at 4 mA
xtd_switch td_src tail_en vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xtail_switch tail_src tail_en vss vss sg13_lv_nmos w=320u l=0.13u ng=80

* c_tail, the tail noise shunt, 5 pF
xctail_a tail vss cap_cmim w=40.8u l=40.8u
xctail_b tail vss cap_cmim w=40.8u l=40.8u

* 0.25 pF at cs, larger than the pair's own source capacitance, so that the
* tail resonance follows the mim rather than the pair's bias
xccs cs vss cap_cmim w=12.9u l=12.9u

* c_filt on the gate of m_tail, 20 pF
xcfilt_a filt vss cap_cmim w=57.7u l=57.7u
xcfilt_b filt vss cap_cmim w=57.7u l=57.7u
xcfilt_c filt vss cap_cmim w=57.7u l=57.7u
xcfilt_d filt vss cap_cmim w=57.7u l=57.7u
.ends huitone_core
