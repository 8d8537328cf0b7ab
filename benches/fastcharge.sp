huitone fastcharge, the bias block alone waking its core loads from power-down

.param vdd=1.2
.param start_level=1

* supplies and reference
vsupply vdd 0 {vdd}
vreference vref 0 {vdd}
ireference vref iref 50u

* enable at 5 ns with a 50 ps edge behind a driver's 1 kohm
venable en_src 0 pwl(0 {start_level*vdd} 5n {start_level*vdd} 5.05n {vdd})
renable en_src en 1k
vtest tm_src 0 0
rtest tm_src tm 1k
vtune tune_src 0 0.1
rtune tune_src vtune 1k

xdut iref en tm tdiode filt vvar_p vvar_n vplate ibuf icm_buf idiv den tail_en vdd 0 huitone_bias

* core loads: tail mirror with its power-down switches, c_filt, and the
* varactor channels with their coupling to the tank, which sits at vdd. The
* tail node is held near its level in the running macro
xmtd tdiode tdiode td_src 0 sg13_lv_nmos w=15u l=0.5u ng=2
xtd_switch td_src tail_en 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
xmtail tail filt tail_src 0 sg13_lv_nmos w=600u l=0.5u ng=80
xtail_switch tail_src tail_en 0 0 sg13_lv_nmos w=320u l=0.13u ng=80
vtail tail 0 0.4
xcfilt_a filt 0 cap_cmim w=57.7u l=57.7u
xcfilt_b filt 0 cap_cmim w=57.7u l=57.7u
xcfilt_c filt 0 cap_cmim w=57.7u l=57.7u
xcfilt_d filt 0 cap_cmim w=57.7u l=57.7u
cwire_filt filt 0 5f
cwire_tdiode tdiode 0 5f
xvar_p vvar_p vtune vvar_p vdd sg13_lv_pmos w=240u l=0.5u ng=48
xvar_n vvar_n vtune vvar_n vdd sg13_lv_pmos w=240u l=0.5u ng=48
xcc_p vdd vvar_p cap_cmim w=66.8u l=66.8u
xcc_n vdd vvar_n cap_cmim w=66.8u l=66.8u

* buffer and divider diodes, band plates
xbuffer_diode ibuf ibuf 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
cbuffer_gates icm_buf 0 0.1p
xdivider_diode idiv idiv 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
cplates vplate 0 3p

* a copy of m_tail, driven at the settled tdiode, against which the tail
* current lost to the leakage into filt is measured
xmtail_ref tail_ref gate_ref ref_src 0 sg13_lv_nmos w=600u l=0.5u ng=80
xtail_switch_ref ref_src vdd 0 0 sg13_lv_nmos w=320u l=0.13u ng=80
vtail_ref tail_ref 0 0.4
vgate_ref gate_ref 0 0.5

* a save inside the control block is dropped by every reset, so the list is a card
.save v(filt) v(tdiode) v(vvar_p) v(vvar_n) v(en) v(xdut.boostb) v(xdut.fc) i(vtail) i(vtail_ref)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* leakage into filt against the settled, enabled operating point
op
let filt_offset_mv = 1e3 * (v(filt) - v(tdiode))
print filt_offset_mv
set tdiode_settled = "$&v(tdiode)"
set tail_current = "$&i(vtail)"
alter vgate_ref dc = $tdiode_settled
op
let tail_leak_pct = 100 * abs($tail_current / i(vtail_ref) - 1)
print tail_leak_pct
tran 10p 5n
wrdata fastcharge_settled.txt filt vvar_p vvar_n

* wake-up from power-down
alterparam start_level = 0
reset
tran 50p 805n 0 1n
let fc = v(xdut.fc)
let boostb = v(xdut.boostb)
wrdata fastcharge_wake.txt en boostb fc filt vvar_p vvar_n
.endc
.end
