huitone test-mode count, en and tm rise together, count read through tdo
.include ../spice/huitone.sp

.param vdd=1.2 vddd=1.2
.param code=1 tune=0.55

* supplies and reference
vsupply vdd 0 {vdd}
vdigital vddd 0 {vddd}
vreference vref 0 {vdd}
ireference vref iref 50u

* en and tm together at 20 ns, 50 ps edges behind a driver's 1 kohm
venable en_src 0 pwl(0 0 20n 0 20.05n {vdd})
renable en_src en 1k
vtest tm_src 0 pwl(0 0 20n 0 20.05n {vddd})
rtest tm_src tm 1k
vband0 band0_src 0 {vdd*(code-2*floor(code/2))}
rband0 band0_src band0 1k
vband1 band1_src 0 {vdd*floor(code/2)}
rband1 band1_src band1 1k
vtune tune_src 0 {tune}
rtune tune_src vtune 1k
* the loop filter's capacitance, which holds the pin at rf
cloop vtune 0 10p

* 40 MHz tester reference, 100 ps edges through 50 ohm
vclock clock_src 0 pulse(0 {vddd} 12.5n 100p 100p 12.4n 25n)
rclock clock_src tclk 50

xdut vdd vddd 0 en tm band0 band1 vtune iref outp outn tclk tdo tvalid huitone

* mixer inputs and tester inputs
cmixer_p outp 0 100f
cmixer_n outn 0 100f
ctester_do tdo 0 2p
ctester_valid tvalid 0 2p

* seeded tank noise, 4kT/Rp with Rp of 300 ohm and a noise factor of 2, about
* 10 pA/rtHz; without it a tank that waits for its tail current starts only
* from round-off. every sample is a breakpoint, so the steps are 200 ps, and
* 0.775 uA keeps the density near the oscillation frequency that 1.05 uA
* gives at 50 ps, because held samples roll off as sinc squared
inoise xdut.xanalog.tank_p xdut.xanalog.tank_n dc 0 trrandom(2 200p 0 0.775u 0)

.ic v(xdut.xanalog.tank_p)={vdd+0.5m} v(xdut.xanalog.tank_n)={vdd-0.5m}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* trap in place of the project's gear, with xtrtol because d_cosim holds
* trtol at 1 otherwise: gear at this step read the tank frequency low
option method=trap
set xtrtol=7
save v(xdut.xanalog.tank_p) v(xdut.xanalog.tank_n) v(tclk) v(tm) v(tdo) v(tvalid)

* 54 tclk cycles from tm to the last bit
tran 4p 1.43u 0 50p

let tank = v(xdut.xanalog.tank_p) - v(xdut.xanalog.tank_n)
wrdata count_wave.txt tank tclk tm tdo tvalid
.endc
.end
