model blocks: tank coil
.include model_cells.spice

vtank_p tank_p 0 dc 0 ac 0.5
vtank_n tank_n 0 dc 0 ac 0.5 180
xcoil tank_p tank_n 0 huitone_coil

* only what the script reads
.save i(vtank_p) i(vtank_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 2.45g 2.45g
let impedance = 1/((i(vtank_n) - i(vtank_p))/2)
let resistance = real(impedance)
let reactance = imag(impedance)
wrdata model_coil.txt resistance reactance
.endc
.end
