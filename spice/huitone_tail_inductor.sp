* huitone_tail_inductor: lumped tail inductor, q 8 at 4.9 ghz
.subckt huitone_tail_inductor tail cs
* 2.65 nH resonates the capacitance at cs (the 0.25 pF mim, the pair and the
* extracted wiring) at twice the nominal frequency; tuning.tail_ratio holds it
* series r = 2*pi*4.9g*2.65n/8
l_tail tail mid 2.65n
r_tail mid cs 10.20
.ends huitone_tail_inductor
