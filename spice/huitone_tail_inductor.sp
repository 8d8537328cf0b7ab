* huitone_tail_inductor: lumped tail inductor, q 8 at 4.9 ghz
.subckt huitone_tail_inductor tail cs
* 3.5 nH resonates about 0.3 pF at cs at twice the oscillation frequency
* series r = 2*pi*4.9g*3.5n/8
l_tail tail mid 3.5n
r_tail mid cs 13.47
.ends huitone_tail_inductor
