* huitone_tail_inductor: lumped tail inductor, q 8 at 4.9 ghz
.subckt huitone_tail_inductor tail cs
* 2.8 nH resonates the 0.37 pF at cs (the 0.25 pF mim, the pair and the
* wiring) at twice the nominal frequency; tuning.tail_ratio holds it
* series r = 2*pi*4.9g*2.8n/8
l_tail tail mid 2.8n
r_tail mid cs 10.78
.ends huitone_tail_inductor
