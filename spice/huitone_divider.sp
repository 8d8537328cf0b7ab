* huitone_divider: cml divide-by-four from the buffer outputs, cml-to-cmos converter

.subckt huitone_cml_latch d_p d_n clk_p clk_n q_p q_n vbn vdd vss wclk=32u ngclk=16 wtrack=8u ngtrack=4 whold=8u nghold=4 lload=4.3u wtail=96u ngtail=24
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
xtail tail vbn vss vss sg13_lv_nmos w={wtail} l=0.5u ng={ngtail}
.ends huitone_cml_latch

.subckt huitone_divider_inv in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn out in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends huitone_divider_inv

.subckt huitone_divider_nand a b out vdd vss
xpa out a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpb out b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xna out a mid vss sg13_lv_nmos w=1u l=0.13u ng=1
xnb mid b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends huitone_divider_nand

.subckt huitone_divider outp outn idiv den divclk vdd vss

* enable
xinv_den den denb vdd vss huitone_divider_inv

* bias string from idiv: clock common modes above the tail diode
* 70 mV to the second stage's low tap
xr_offset2 idiv bias2_n vss rppd w=1u l=2.5u b=0
* 50 mV more to the first stage's low tap, 120 mV in all
xr_offset1 bias2_n bias1_n vss rppd w=1u l=1.8u b=0
* 2.6 kohm puts the clock common mode a tail saturation voltage above vbn
xr_cm bias1_n vbn vss rppd w=1u l=9.9u b=0
* 100 uA at 6 uA/um, moderate inversion for low tail saturation voltages
xdiode vbn vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=4
xoff_vbn vbn denb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* first stage clock
* 1 pF, about ten times the clock gates, so the buffer's swing reaches them
xcc1_p outp clk1_p cap_cmim w=25.8u l=25.8u
xcc1_n outn clk1_n cap_cmim w=25.8u l=25.8u
* 26 kohm feeds; clk1_p sits 120 mV above clk1_n, so with no input the
* master stays transparent and the slave holds instead of running free
xrb1_p idiv clk1_p vss rhigh w=0.5u l=8u b=0
xrb1_n bias1_n clk1_n vss rhigh w=0.5u l=8u b=0

* first stage, 600 uA per latch into 1.2 kohm
* the master's hold pair is three quarters of the slave's, which keeps the
* stalled state static where the offset alone would leave a small limit cycle
xmaster1 s1_n s1_p clk1_p clk1_n m1_p m1_n vbn vdd vss huitone_cml_latch wclk=32u ngclk=16 wtrack=8u ngtrack=4 whold=6u nghold=3 lload=4.3u wtail=96u ngtail=24
xslave1 m1_p m1_n clk1_n clk1_p s1_p s1_n vbn vdd vss huitone_cml_latch wclk=32u ngclk=16 wtrack=8u ngtrack=4 whold=8u nghold=4 lload=4.3u wtail=96u ngtail=24

* second stage clock
* ac-coupled like the first stage, so it needs its own 70 mV offset to stay
* still when the first stage stalls; 7 kohm feeds settle within 4 ns
xcc2_p s1_p clk2_p cap_cmim w=18.3u l=18.3u
xcc2_n s1_n clk2_n cap_cmim w=18.3u l=18.3u
xrb2_p idiv clk2_p vss rhigh w=0.5u l=2u b=0
xrb2_n bias2_n clk2_n vss rhigh w=0.5u l=2u b=0

* second stage, 200 uA per latch into 2.5 kohm at half the rate
xmaster2 s2_n s2_p clk2_p clk2_n m2_p m2_n vbn vdd vss huitone_cml_latch wclk=48u ngclk=24 wtrack=6u ngtrack=3 whold=4u nghold=2 lload=9u wtail=32u ngtail=8
xslave2 m2_p m2_n clk2_n clk2_p s2_p s2_n vbn vdd vss huitone_cml_latch wclk=48u ngclk=24 wtrack=6u ngtrack=3 whold=12u nghold=6 lload=9u wtail=32u ngtail=8

* converter
* unequal pair pulls conv low whenever the second stage rests balanced
xconv_a mirror s2_p conv_tail vss sg13_lv_nmos w=3u l=0.13u ng=2
xconv_b conv s2_n conv_tail vss sg13_lv_nmos w=5u l=0.13u ng=2
xconv_tail conv_tail vbn conv_foot vss sg13_lv_nmos w=32u l=0.5u ng=8
* stacks a second off device under the tail, whose drain sits near vdd when
* off, and cuts its leakage at ff_hot from 0.47 uA to 5 nA
xconv_foot conv_foot den vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xload_a mirror mirror vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xload_b conv mirror vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
* off: mirror and conv both pulled to vdd, because the pair's gates sit at
* vdd then and would carry current from one pulled-up drain to a pulled-down one
xoff_mirror mirror den vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xoff_conv conv den vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* strong pmos puts the threshold at 0.58 to 0.8 V, above the low level of
* conv, which is the pair's source and rides 0.3 to 0.6 V
xconv_inv_p conv_b conv vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xconv_inv_n conv_b conv vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv_convb conv_b conv_d vdd vss huitone_divider_inv
* divclk held low while den is low
xnand_out conv_d den out_b vdd vss huitone_divider_nand
xinv_out out_b divclk vdd vss huitone_divider_inv
.ends huitone_divider
