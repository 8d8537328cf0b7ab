* pair with two band units, the schematic side of the merge tests

.subckt unit a b gate vss
xcap a plate cap_cmim w=10u l=10u
xswitch plate gate b vss sg13_lv_nmos w=4u l=0.13u ng=2
.ends unit

.subckt pair inp inn out tail vdd vss
xm1 out inp tail vss sg13_lv_nmos w=8u l=0.13u ng=4
xm2 vdd inn tail vss sg13_lv_nmos
+ w=8u l=0.13u ng=4
xvar vb inp vb vdd sg13_lv_pmos w=10u l=0.5u ng=2
xcc inn vb cap_cmim w=20u l=20u
xr vb vdd vss rhigh w=0.5u l=10u b=0
xu1 out inp inn vss unit
xu2 out inp inn vss unit
.ends pair
