* huitone_bias: reference mirrors, power-down, one-shot fast charge, vvar and common modes

.subckt huitone_inv in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn out in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends huitone_inv

.subckt huitone_nand a b out vdd vss
xpa out a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpb out b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xna out a mid vss sg13_lv_nmos w=1u l=0.13u ng=1
xnb mid b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends huitone_nand

.subckt huitone_inv_slow in out vdd vss
* long devices limit the crowbar current while the one-shot node ramps
xp out in vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xn out in vss vss sg13_lv_nmos w=0.5u l=1u ng=1
.ends huitone_inv_slow

.subckt huitone_bias iref en tm tdiode filt vvar_p vvar_n vplate ibuf icm_buf idiv den tail_en vdd vss

* enables
xinv_en en enb vdd vss huitone_inv
xinv_enb enb en_on vdd vss huitone_inv
xinv_tail_enb enb tail_en vdd vss huitone_inv
xnand_den en_on tm denb vdd vss huitone_nand
xinv_den denb den vdd vss huitone_inv

* reference, sunk to vss in both states
xmref iref iref vss vss sg13_lv_nmos w=4u l=1u ng=2
* shorts iref to vss in power-down, a few mV at 50 uA
xmsink iref enb vss vss sg13_lv_nmos w=10u l=0.13u ng=4

* nmos mirror legs, unit 4u x 1u per 50 uA
xmn_p pbias iref vss vss sg13_lv_nmos w=4u l=1u ng=2

* pmos mirror, unit 20u x 0.5u per 50 uA, about 0.2 V overdrive for
* headroom at 1.08 V
xmp_diode pbias pbias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
xmp_off pbias en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmp_td_a tdiode_src pbias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
xmp_td_b tdiode_src pbias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
xmp_buf_a ibuf pbias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
xmp_buf_b ibuf pbias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
xmp_div_a idiv_src pbias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
xmp_div_b idiv_src pbias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
xmp_rep icm_buf pbias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
* 10 uA legs for vvar and vplate, vplate with 40 uA more below
xmp_vvar vvar pbias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
xmp_vplate vplate pbias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1

* tail diode feed, 100 uA into m_td of the core
xmp_td_on tdiode tdiode_gate tdiode_src vdd sg13_lv_pmos w=4u l=0.13u ng=1
xinv_tdg en_on tdiode_gate vdd vss huitone_inv
xmn_td_off tdiode enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* divider current only in test mode
xmp_div_on idiv denb idiv_src vdd sg13_lv_pmos w=4u l=0.13u ng=1

* noise filter, r_filt 1 Mohm with c_filt 20 pF in the core
xrfilt tdiode filt vss rhigh w=0.5u l=34u b=9
* filt to vss in power-down, so the tail carries no current
xmn_filt_off filt enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* fast-charge switch across r_filt; long devices, because filt settles
* near 0.6 V at ss_cold where a short transmission gate is nearly off
xsfc_n tdiode fc filt vss sg13_lv_nmos w=20u l=1u ng=4
xsfc_p tdiode fcb filt vdd sg13_lv_pmos w=40u l=1u ng=8
* half-size dummy on filt takes back the channel charge that the nmos
* leaves there as it opens, 6 mV at ff_hot without it
xsfc_dummy filt fcb filt vss sg13_lv_nmos w=10u l=1u ng=2

* one-shot, t_fc 290 to 350 ns over the corners: a 5 uA mirror leg charges
* 3.3 pF to the slow inverter's threshold near vdd/2, so the pulse follows
* the reference current rather than rhigh and the mim
xmp_os os pbias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
xcos os vss cap_cmim w=46.9u l=46.9u
* empties the timing capacitor within a few ns of en falling, so that a
* short sleep still gives a full pulse at the next wake-up
xmos_reset os enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xinv_os os osb_slow vdd vss huitone_inv_slow
xinv_osb osb_slow osd vdd vss huitone_inv
xinv_osd osd osb vdd vss huitone_inv
xnand_fc en_on osb fcb vdd vss huitone_nand
xinv_fc fcb fc vdd vss huitone_inv

* vvar, 10 uA into 75 kohm, 0.75 V, which keeps the mirror saturated at 1.08 V
xrvvar vvar vss vss rhigh w=0.5u l=22.9u b=0
xcvvar vvar vss cap_cmim w=36.5u l=36.5u
* boosted copy of vvar for the fast charge, 40 times the current into one
* fortieth of the resistance; vvar itself is never switched, because the
* resistor's own capacitance would pull it down when a switch opens
xmp_boost_a boost_src pbias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
xmp_boost_b boost_src pbias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
xmp_boost_c boost_src pbias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
xmp_boost_d boost_src pbias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
xmp_boost_e boost_src pbias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
xmp_boost_f boost_src pbias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
xmp_boost_g boost_src pbias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
xmp_boost_h boost_src pbias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
xmp_boost_on vvar_boost fcb boost_src vdd sg13_lv_pmos w=16u l=0.13u ng=4
xrboost vvar_boost vss vss rhigh w=0.5u l=22.9u b=0 m=40
* 1 Mohm feeds per varactor channel keep the resistor noise 6 dB under the goal
xrvar_p vvar vvar_p vss rhigh w=0.5u l=34u b=9
xrvar_n vvar vvar_n vss rhigh w=0.5u l=34u b=9
* bypass during fast charge restores the channels (7 pF each) after a long
* sleep within about 6 time constants of the pulse. The switch's well sits on
* vvar, because on vdd its threshold left it nearly off at 0.75 V, and on
* vvar_boost its drain junction emptied the channels once the boost stopped.
* The 2.5 kohm in series keeps the switch from rectifying the channel swing,
* and loads the tank by about 4% while the pulse lasts
xsvar_p vvar_boost fcb bypass_p vvar sg13_lv_pmos w=10u l=0.13u ng=2
xsvar_n vvar_boost fcb bypass_n vvar sg13_lv_pmos w=10u l=0.13u ng=2
xrbypass_p bypass_p vvar_p vss rhigh w=1u l=1.7u b=0
xrbypass_n bypass_n vvar_n vss rhigh w=1u l=1.7u b=0

* vplate, 50 uA into 12 kohm, about 0.6 V; stiff enough to charge the off
* plates within about 100 ns of enable, because a plate left low lets the
* tank swing forward-bias its switch and the amplitude creeps for microseconds
xmp_vplate_b vplate pbias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
xrvplate vplate vss vss rhigh w=1u l=8.4u b=0
xcvplate vplate vss cap_cmim w=30u l=30u

* buffer common mode: replica of the buffer pair at its current density
* on a replica of its tail, sized 1.3 times wider so that it sits at the
* edge of saturation
xmn_tc_diode ntail_copy ntail_copy vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xmp_tc_src ntail_copy pbias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
xmrep_pair icm_buf icm_buf rep_mid vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xmrep_tail rep_mid ntail_copy vss vss sg13_lv_nmos w=2.6u l=0.5u ng=1
xcicm icm_buf vss cap_cmim w=20u l=20u
* buffer gates to vss in power-down, so the pair and tail leak as a stack
xmn_icm_off icm_buf enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends huitone_bias
