* huitone_divider: cml divide-by-four from the buffer outputs, cml-to-cmos converter

.subckt huitone_cml_latch d_p d_n clk_p clk_n q_p q_n vbn vdd vss wclk=32u ngclk=16 wtrack=8u ngtrack=4 whold=8u nghold=4 lload=5.4u wtail=64u ngtail=16
xload_p vdd q_p vss rppd w=1u l={lload} b=0
xload_n vdd q_n vss rppd w=1u l={lload} b=0
xtrack_p q_n d_p track vss sg13_lv_nmos w={wtrack} l=0.13u ng={ngtrack}
xtrack_n q_p d_n track vss sg13_lv_nmos w={wtrack} l=0.13u ng={ngtrack}
xhold_p q_n q_p hold vss sg13_lv_nmos w={whold} l=0.13u ng={nghold}
xhold_n q_p q_n hold vss sg13_lv_nmos w={whold} l=0.13u ng={nghold}
xclk_p track clk_p tail vss sg13_lv_nmos w={wclk} l=0.13u ng={ngclk}
xclk_n hold clk_n tail vss sg13_lv_nmos w={wclk} l=0.13u ng={ngclk}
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

* bias string
xr_offset1 idiv tap_two vss rppd w=1u l=2.5u b=0
xr_offset1c tap_two tap_mid vss rppd w=1u l=1.8u b=0
xr_offset1b tap_mid tap_n vss rppd w=1u l=0.7u b=0

xr_cm tap_n vbn vss rppd w=1u l=9.2u b=0
xdiode vbn vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=4
xoff_vbn vbn denb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* first stage clock
xcc1_p outp clk1_p cap_cmim w=18.3u l=18.3u
xcc1_n outn clk1_n cap_cmim w=18.3u l=18.3u
xrb1_p idiv clk1_p vss rhigh w=0.5u l=8u b=0
xrb1_n tap_mid clk1_n vss rhigh w=0.5u l=8u b=0

* first stage
xmaster1 s1_n s1_p clk1_p clk1_n m1_p m1_n vbn vdd vss huitone_cml_latch wclk=32u ngclk=16 wtrack=8u ngtrack=4 whold=6u nghold=3 lload=4.3u wtail=96u ngtail=24
xslave1 m1_p m1_n clk1_n clk1_p s1_p s1_n vbn vdd vss huitone_cml_latch wclk=32u ngclk=16 wtrack=8u ngtrack=4 whold=12u nghold=6 lload=4.3u wtail=96u ngtail=24

* second stage clock
xcc2_p s1_p clk2_p cap_cmim w=18.3u l=18.3u
xcc2_n s1_n clk2_n cap_cmim w=18.3u l=18.3u
xrb2_p idiv clk2_p vss rhigh w=0.5u l=2u b=0
xrb2_n tap_two clk2_n vss rhigh w=0.5u l=2u b=0

* second stage
xmaster2 s2_n s2_p clk2_p clk2_n m2_p m2_n vbn vdd vss huitone_cml_latch wclk=48u ngclk=24 wtrack=6u ngtrack=3 whold=4u nghold=2 lload=9u wtail=32u ngtail=8
xslave2 m2_p m2_n clk2_n clk2_p s2_p s2_n vbn vdd vss huitone_cml_latch wclk=48u ngclk=24 wtrack=6u ngtrack=3 whold=12u nghold=6 lload=9u wtail=32u ngtail=8

* converter
xconv_a mirror s2_p conv_tail vss sg13_lv_nmos w=3u l=0.13u ng=2
xconv_b conv s2_n conv_tail vss sg13_lv_nmos w=5u l=0.13u ng=2
xconv_tail conv_tail vbn vss vss sg13_lv_nmos w=32u l=0.5u ng=8
xload_a mirror mirror vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xload_b conv mirror vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xoff_mirror mirror den vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xoff_conv conv denb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xconv_inv_p conv_b conv vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xconv_inv_n conv_b conv vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv_convb conv_b conv_d vdd vss huitone_divider_inv
xnand_out conv_d den out_b vdd vss huitone_divider_nand
xinv_out out_b divclk vdd vss huitone_divider_inv
.ends huitone_divider
