* huitone_divider: cml divide-by-four from the buffer outputs, cml-to-cmos converter

.subckt huitone_cml_latch d_p d_n clk_p clk_n q_p q_n vbn foot vdd vss wclk=32u ngclk=16 wtrack=8u ngtrack=4 whold=8u nghold=4 lload=4.3u wtail=96u ngtail=24
xload_p vdd q_p vss rppd w=1u l={lload} b=0
xload_n vdd q_n vss rppd w=1u l={lload} b=0
xtrack_p q_n d_p track vss sg13_lv_nmos w={wtrack} l=0.13u ng={ngtrack}
xtrack_n q_p d_n track vss sg13_lv_nmos w={wtrack} l=0.13u ng={ngtrack}
xhold_p q_n q_p hold vss sg13_lv_nmos w={whold} l=0.13u ng={nghold}
xhold_n q_p q_n hold vss sg13_lv_nmos w={whold} l=0.13u ng={nghold}
* wide clock pair: low overdrive, so that the bias offset steers most of the tail
xclk_p track clk_p tail vss sg13_lv_nmos w={wclk} l=0.13u ng={ngclk}
xclk_n hold clk_n tail vss sg13_lv_nmos w={wclk} l=0.13u ng={ngclk}
* same density as the bias diode, saturated at about 0.15 V
xtail tail vbn foot vss sg13_lv_nmos w={wtail} l=0.5u ng={ngtail}
.ends huitone_cml_latch

.subckt huitone_divider_inv in out vdd vss wp=1u ngp=1 wn=0.5u ngn=1
xp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
xn out in vss vss sg13_lv_nmos w={wn} l=0.13u ng={ngn}
.ends huitone_divider_inv

.subckt huitone_divider_nand a b out vdd vss wp=1u ngp=1 wn=1u ngn=1
xpa out a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
xpb out b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
xna out a mid vss sg13_lv_nmos w={wn} l=0.13u ng={ngn}
xnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u ng={ngn}
.ends huitone_divider_nand

.subckt huitone_divider outp outn idiv den divclk vdd vss

* enable
xinv_den den denb vdd vss huitone_divider_inv

* bias string from idiv: clock common modes above the tail diode
* 95 mV to the second stage's low tap
xr_offset2 idiv bias2_n vss rppd w=1u l=3.6u b=0
* 45 mV more to the first stage's low tap, 140 mV in all. At 120 mV one
* mismatch sample at ss_hot kept a limit cycle of 60 mV in the stalled first
* stage, which toggled the second stage after 25 ns
xr_offset1 bias2_n bias1_n vss rppd w=1u l=1.54u b=0
* 2.6 kohm puts the clock common mode a tail saturation voltage above vbn
xr_cm bias1_n vbn vss rppd w=1u l=9.9u b=0
* 100 uA at 6 uA/um, moderate inversion for low tail saturation voltages
xdiode vbn vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=4
xoff_vbn vbn denb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* power-down feet
* the second stage's tails sit on a den-gated foot, whose 4 mV drop costs
* them about 5% of their current, so that an off tail sees a negative gate
* voltage and leaks less. minimum length, because these devices leak less at
* 0.13 um than at 0.5 um. the first stage stays on vss: with a foot there it
* fell into a state that does not divide at ss_hot, 2.2 GHz in 3 of 20
* mismatch samples
xfoot foot den vss vss sg13_lv_nmos w=64u l=0.13u ng=16
xconv_foot conv_foot den vss vss sg13_lv_nmos w=16u l=0.13u ng=8

* first stage clock
* 1 pF, about ten times the clock gates, so the buffer's swing reaches them
xcc1_p outp clk1_p cap_cmim w=25.8u l=25.8u
xcc1_n outn clk1_n cap_cmim w=25.8u l=25.8u
* 26 kohm feeds; clk1_p sits 140 mV above clk1_n, so with no input the
* master stays transparent and the slave holds instead of running free
xrb1_p idiv clk1_p vss rhigh w=0.5u l=8u b=0
xrb1_n bias1_n clk1_n vss rhigh w=0.5u l=8u b=0

* first stage, 600 uA per latch into 1.2 kohm
* the master's hold pair is three quarters of the slave's, which keeps the
* stalled state static where the offset alone would leave a small limit cycle.
* 12 um track and hold pairs: at ss_hot the tails get only about 420 uA, and
* with 8 um pairs the latch gain left a balanced, non-dividing state stable
* at 2.2 GHz in some mismatch samples
xmaster1 s1_n s1_p clk1_p clk1_n m1_p m1_n vbn vss vdd vss huitone_cml_latch wclk=32u ngclk=16 wtrack=12u ngtrack=6 whold=9u nghold=3 lload=4.3u wtail=96u ngtail=24
xslave1 m1_p m1_n clk1_n clk1_p s1_p s1_n vbn vss vdd vss huitone_cml_latch wclk=32u ngclk=16 wtrack=12u ngtrack=6 whold=12u nghold=6 lload=4.3u wtail=96u ngtail=24

* second stage clock
* ac-coupled like the first stage, so it needs an offset of its own to stay
* still when the first stage stalls. 95 mV, because under mismatch at
* ss_cold the stalled first stage can keep a limit cycle of about 40 mV on
* clk2, which toggled the second stage at 70 mV; 7 kohm feeds settle within 4 ns
xcc2_p s1_p clk2_p cap_cmim w=18.3u l=18.3u
xcc2_n s1_n clk2_n cap_cmim w=18.3u l=18.3u
xrb2_p idiv clk2_p vss rhigh w=0.5u l=2u b=0
xrb2_n bias2_n clk2_n vss rhigh w=0.5u l=2u b=0

* second stage, 200 uA per latch into 2.5 kohm at half the rate
* 24 um clock pairs: at 48 um their kick through the coupling caps upset the
* first stage at ss, -40 C and 1.32 V between 2.85 and 3 GHz
xmaster2 s2_n s2_p clk2_p clk2_n m2_p m2_n vbn foot vdd vss huitone_cml_latch wclk=24u ngclk=12 wtrack=6u ngtrack=3 whold=4u nghold=2 lload=9u wtail=32u ngtail=8
xslave2 m2_p m2_n clk2_n clk2_p s2_p s2_n vbn foot vdd vss huitone_cml_latch wclk=24u ngclk=12 wtrack=6u ngtrack=3 whold=12u nghold=6 lload=9u wtail=32u ngtail=8

* converter
* two mirror-loaded pairs of opposite phase, squared by cross-coupled
* inverters, so the rise and fall delays of the two paths average out and
* divclk keeps the second stage's duty cycle. each pair is unequal, which
* pulls both conv nodes low and holds divclk low when the second stage rests
* balanced, as a stalled divider can; equal pairs left divclk near mid-rail
* there, where noise made edges
xconva_d mirror_a s2_p conva_tail vss sg13_lv_nmos w=3u l=0.13u ng=2
xconva_o conv_a s2_n conva_tail vss sg13_lv_nmos w=5u l=0.13u ng=2
xconva_tail conva_tail vbn conv_foot vss sg13_lv_nmos w=32u l=0.5u ng=8
xloada_d mirror_a mirror_a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xloada_o conv_a mirror_a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xconvb_d mirror_b s2_n convb_tail vss sg13_lv_nmos w=3u l=0.13u ng=2
xconvb_o conv_b s2_p convb_tail vss sg13_lv_nmos w=5u l=0.13u ng=2
xconvb_tail convb_tail vbn conv_foot vss sg13_lv_nmos w=32u l=0.5u ng=8
xloadb_d mirror_b mirror_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xloadb_o conv_b mirror_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* off: mirrors and outputs pulled to vdd, because the pairs' gates sit at
* vdd then and would carry current from a pulled-up drain to a pulled-down one
xoffa_d mirror_a den vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xoffa_o conv_a den vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xoffb_d mirror_b den vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xoffb_o conv_b den vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* squaring
* strong pmos puts the threshold above the low level of conv_a and conv_b,
* which follow the pairs' sources. with both at vdd in power-down, the den
* input on the b side sets sq_b high so the cross-coupled pair draws no
* current; the a side has its second input tied high to stay equal
xsquare_a conv_a vdd sq_a vdd vss huitone_divider_nand wp=4u ngp=2 wn=1u ngn=1
xsquare_b conv_b den sq_b vdd vss huitone_divider_nand wp=4u ngp=2 wn=1u ngn=1
xkeep_a sq_a sq_b vdd vss huitone_divider_inv wp=1u wn=0.5u
xkeep_b sq_b sq_a vdd vss huitone_divider_inv wp=1u wn=0.5u
xbuf_a sq_a conv_d vdd vss huitone_divider_inv wp=2u wn=1u
xbuf_b sq_b conv_dummy vdd vss huitone_divider_inv wp=2u wn=1u

* output, held low while den is low
* sized for 40 fF of wire and eleven flip-flop clock pins
xnand_out conv_d den out_b vdd vss huitone_divider_nand wp=3u ngp=2 wn=4u ngn=2
xinv_out out_b divclk vdd vss huitone_divider_inv wp=10u ngp=4 wn=5u ngn=2
.ends huitone_divider
