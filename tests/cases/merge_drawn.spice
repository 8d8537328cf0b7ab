* pair, extracted by Magic
.subckt pair inp inn out tail vdd vss
X0 out inp tail vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=2u l=0.13u pre_layout=0
X1 tail inp out vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=2u l=0.13u pre_layout=0
X2 out inp tail vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=2u l=0.13u pre_layout=0
X3 tail inp out vss sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=2u l=0.13u pre_layout=0
X4 vdd inn tail vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=2u l=0.13u pre_layout=0
X5 tail inn vdd vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=2u l=0.13u pre_layout=0
X6 vdd inn tail vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=2u l=0.13u pre_layout=0
X7 tail inn vdd vss sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=2u l=0.13u pre_layout=0
X8 tail tail tail vss sg13_lv_nmos ad=1.36p pd=8.68u as=9.3p ps=0.0612m w=2u l=0.13u pre_layout=0
X9 tail tail tail vss sg13_lv_nmos ad=1.36p pd=8.68u as=0 ps=0 w=2u l=0.13u pre_layout=0
X10 vb inp vb vdd sg13_lv_pmos ad=0.95p pd=5.38u as=4.7p ps=31.2u w=5u l=0.5u pre_layout=0
X11 vb inp vb vdd sg13_lv_pmos ad=0.95p pd=5.38u as=0 ps=0 w=5u l=0.5u pre_layout=0
X12 inn vb cap_cmim l=10u w=10u
X13 inn vb cap_cmim l=10u w=10u
X14 inn vb cap_cmim l=10u w=10u
X15 inn vb cap_cmim l=10u w=10u
X16 vb vdd vss rhigh l=10u w=0.5u b=0
X17 out net_5_1 cap_cmim l=10u w=10u
X18 out net_7_3 cap_cmim l=10u w=10u
X19 net_7_3 inn inp vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=2u l=0.13u pre_layout=0
X20 inp inn net_5_1 vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=2u l=0.13u pre_layout=0
X21 inp inn net_7_3 vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=2u l=0.13u pre_layout=0
X22 net_5_1 inn inp vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=2u l=0.13u pre_layout=0
Rfloat0 net_9_9 0 1e15
C0 out vss 2.5f
C1 out vss 1.5f
C2 inp inn 0.8f
C3 net_5_1 vss 3f
C4 net_7_3 vss 5f
C5 net_9_9 inp 0.25f
C6 vb vdd 12f
C7 inn tail 1.2e-15
.ends pair
