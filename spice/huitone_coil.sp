* huitone_coil: lumped 2 nH differential tank coil, q 10 at 2.45 ghz, centre tap on vdd
.subckt huitone_coil tank_p tank_n vdd
* each half 1 nH, series r = 2*pi*2.45g*1n/10
l_p tank_p mid_p 1n
r_p mid_p vdd 1.539
l_n tank_n mid_n 1n
r_n mid_n vdd 1.539
.ends huitone_coil
