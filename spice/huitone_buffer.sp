* huitone_buffer: ac-coupled cml buffer from the tank to the mixer and divider
.subckt huitone_buffer tank_p tank_n ibuf icm_buf outp outn vdd vss

* 0.3 pF coupling, about eight times the pair's gate capacitance
xcc_p tank_p gate_p cap_cmim w=14.1u l=14.1u
xcc_n tank_n gate_n cap_cmim w=14.1u l=14.1u
* 20 kohm gate feeds, 26 MHz high-pass corner
xrg_p icm_buf gate_p vss rhigh w=0.5u l=3.4u b=0
xrg_n icm_buf gate_n vss rhigh w=0.5u l=3.4u b=0

* pair switches fully with 0.4 V on its gates
xm_p outn gate_p src vss sg13_lv_nmos w=24u l=0.13u ng=6
xm_n outp gate_n src vss sg13_lv_nmos w=24u l=0.13u ng=6

* 200 ohm loads give 0.6 V peak differential at 3 mA, so that ss_hot with a
* small tank swing still clears 0.4 V
xrl_p vdd outp vss rppd w=4u l=2.8u b=0
xrl_n vdd outn vss rppd w=4u l=2.8u b=0

* tail 1:30 from the 100 uA of ibuf, 4u x 0.5u fingers
xm_diode ibuf ibuf vss vss sg13_lv_nmos w=4u l=0.5u ng=1
xm_tail src ibuf vss vss sg13_lv_nmos w=120u l=0.5u ng=30
.ends huitone_buffer
