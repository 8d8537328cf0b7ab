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

.subckt huitone_bias iref en tm tdiode filt vvar_p vvar_n vplate ibuf icm_buf idiv den tail_en vdd vss

* enables
xinv_en en enb vdd vss huitone_inv
xinv_enb enb en_on vdd vss huitone_inv
xinv_tail_enb enb tail_en vdd vss huitone_inv
xnand_den en_on tm denb vdd vss huitone_nand
xinv_den denb den vdd vss huitone_inv

* reference, sunk to vss in both states
xmref iref iref ref_src vss sg13_lv_nmos w=4u l=1u ng=2
xmref_on ref_src en_on vss vss sg13_lv_nmos w=4u l=0.13u ng=2
* shorts iref to vss in power-down, a few mV at 50 uA
xmsink iref enb vss vss sg13_lv_nmos w=10u l=0.13u ng=4

* nmos mirror legs, unit 4u x 1u per 50 uA, each over a switch like the
* reference's, because with their gates at vss the long legs alone leak
* tens of nA from the pulled-up pmos lines at ff_hot
xmn_p pbias iref p_src vss sg13_lv_nmos w=4u l=1u ng=2
xmn_p_on p_src en_on vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xmn_low pbias_low iref low_src vss sg13_lv_nmos w=0.8u l=1u ng=1
xmn_low_on low_src en_on vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1

* pmos mirror, unit 20u x 0.5u per 50 uA, about 0.2 V overdrive for
* headroom at 1.08 V
xmp_diode pbias pbias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
xmp_off pbias en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmp_td tdiode_src pbias vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8
xmp_buf ibuf pbias vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8
xmp_div idiv_src pbias vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8
xmp_rep icm_buf pbias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
xmp_center center pbias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4

* low-headroom mirror for vvar and its boost, 10 uA in weak inversion, so
* that the legs stay saturated about 0.1 V below vdd
xmp_diode_low pbias_low pbias_low vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
xmp_off_low pbias_low en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* tail diode feed, 100 uA into m_td of the core
xmp_td_on tdiode enb tdiode_src vdd sg13_lv_pmos w=4u l=0.13u ng=1
xmn_td_off tdiode enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* divider current only in test mode
xmp_div_on idiv denb idiv_src vdd sg13_lv_pmos w=4u l=0.13u ng=1

* noise filter, r_filt 1.1 Mohm with c_filt 20 pF in the core. The gate
* current of m_tail (about 0.5 nA at mos ff, 1.32 V, -40 C) flows through it,
* so it is rppd, which spreads by about 10% where rhigh reached 1.6 Mohm
xrfilt tdiode filt vss rppd w=0.5u l=100u b=21
* filt to vss in power-down, so that the tail carries no current. Two
* devices in series, because one alone leaks about 2 nA from filt at ff_hot
* and moves filt by 1 mV through r_filt
xmn_filt_off filt enb filt_mid vss sg13_lv_nmos w=1u l=0.13u ng=1
xmn_filt_off_b filt_mid enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* fast-charge switch across r_filt; long devices, because filt settles
* near 0.47 V at ss_cold, where a short transmission gate is nearly off.
* The nmos is wide, because with its gate at vdd it carries the last
* millivolts alone at the slow corners
xsfc_n tdiode fc filt vss sg13_lv_nmos w=60u l=1u ng=12
xsfc_p tdiode fcb filt vdd sg13_lv_pmos w=40u l=1u ng=8

* one-shot: a 5 uA leg charges c_os until it reaches the gate voltage of an
* nmos at four times the density of m_td. The pulse follows the time that
* 100 uA takes to charge c_filt to tdiode at any vdd, and the higher density
* adds the most where m_td has the least gm, which sets the last part of the
* charge
xmp_os os pbias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
xcos os vss cap_cmim w=40u l=40u
* empties c_os within a few ns of en falling, so that a short sleep still
* gives a full pulse at the next wake-up
xmos_reset os enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmn_os_cmp os_cmp os vss vss sg13_lv_nmos w=0.75u l=0.5u ng=1
xmp_os_load os_cmp pbias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
* os_cmp is held low in power-down, so that the comparator's drain does not
* leak and a pulse ends as en falls
xmn_os_hold os_cmp enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* three stages square the slow comparator edge, so that the bypass switches
* are off before boost_late cuts the boost current and vvar_boost falls
xinv_os os_cmp os_first vdd vss huitone_inv
xinv_os_second os_first os_second vdd vss huitone_inv
xinv_os_third os_second boostb vdd vss huitone_inv
xinv_boostb boostb boost vdd vss huitone_inv
xinv_boost boost boost_late vdd vss huitone_inv

* s_fc opens slowly, its gates drawn towards tdiode through rhigh (150 kohm
* for the nmos, three times wider, and 400 kohm for the pmos), so that the
* charge leaving each channel returns to tdiode together with the charge of
* its gate instead of landing on c_filt. In power-down both gates
* sit at tdiode, which is at vss
xmp_fc_on fc boostb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xrfc_off fc fc_off vss rhigh w=0.5u l=45u b=0
xmn_fc_off fc_off boostb tdiode vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmn_fcb_on fcb boost vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xrfcb_off fcb fcb_off vss rhigh w=0.5u l=34u b=3
xmn_fcb_off fcb_off boostb tdiode vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* vvar from a source follower that replicates the varactor pmos (l = 0.5u,
* well on vdd) at 0.3 uA/um, the density at the middle of its c-v curve, so
* that the c-v transition stays near vtune = center at every corner and vdd.
* center is 50 uA into 7.6 kohm of rppd, 0.38 V, which moves only with rppd
xrcenter center vss vss rppd w=1u l=29.4u b=0
xmp_vvar vvar pbias_low vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
xmvvar_rep vvar_rep_d center vvar vdd sg13_lv_pmos w=32u l=0.5u ng=8
* the replica's drain opens in power-down, so that vvar and the channels
* hold their charge instead of drawing it through the coupling mims
xmn_vvar_off vvar_rep_d en_on vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xcvvar vvar vss cap_cmim w=36.5u l=36.5u

* boost for the fast charge, 30 times the vvar leg into a replica 30 times
* wider, so vvar_boost sits at vvar; vvar itself is never switched
xmp_boost boost_src pbias_low vdd vdd sg13_lv_pmos w=600u l=0.5u ng=120
xmp_boost_on vvar_boost boost_late boost_src vdd sg13_lv_pmos w=96u l=0.5u ng=24
xmboost_rep vss center vvar_boost vdd sg13_lv_pmos w=960u l=0.5u ng=240

* 1 Mohm feeds per varactor channel keep the resistor noise 6 dB under the goal
xrvar_p vvar vvar_p vss rhigh w=0.5u l=34u b=9
xrvar_n vvar vvar_n vss rhigh w=0.5u l=34u b=9
* bypass to vvar_boost during the pulse restores the channels (7 pF each),
* which hold their charge through a sleep but drift in a long one. The 2.5 kohm
* in series keeps the switch from rectifying the channel swing. The switch's
* well sits on vdd, because on any lower node its drain junction conducts on
* the peaks of the channel swing
xsvar_p vvar_boost boostb bypass_p vdd sg13_lv_pmos w=20u l=0.13u ng=4
xsvar_n vvar_boost boostb bypass_n vdd sg13_lv_pmos w=20u l=0.13u ng=4
xrbypass_p bypass_p vvar_p vss rppd w=1u l=9.6u b=0
xrbypass_n bypass_n vvar_n vss rppd w=1u l=9.6u b=0

* vplate, 50 uA into 12 kohm, about 0.6 V, stiff enough to charge the off
* plates within about 100 ns of enable, because a plate left low lets the
* tank swing forward-bias its switch and the amplitude creeps for microseconds
xmp_vplate vplate pbias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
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
