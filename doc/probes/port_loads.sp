port loads of the extracted cim4t2t at tt_1p20_27, charge from ramped sources
* run with ngspice -b in a folder that holds the kit's .spiceinit and extracted/cim4t2t.spice,
* written by: signoff extract signoff/cim.toml cim4t2t --to extracted
.lib cornerMOSlv.lib mos_tt
.include extracted/cim4t2t.spice
.temp 27

.param vdd=1.2
.param vbl_low=1.0

* every ramp starts at 1 ns and takes 1 ns
vdd vdd 0 {vdd}

* bitline near vdd, stored 0 and stored 1
vbl_zero bl_zero 0 pwl(0 {vdd} 1n {vdd} 2n {vbl_low})
xbl_zero wl_high bl_zero vdd in_low pl_bl_zero vdd 0 cim4t2t
vbl_one bl_one 0 pwl(0 {vdd} 1n {vdd} 2n {vbl_low})
xbl_one wl_high bl_one vdd in_low pl_bl_one vdd 0 cim4t2t

* input line, pass device on (qb = 0) and off (qb = 1), pl open
vin_on in_on 0 pwl(0 0 1n 0 2n {vdd})
xin_on wl_high vdd vdd in_on pl_in_on vdd 0 cim4t2t
vin_off in_off 0 pwl(0 0 1n 0 2n {vdd})
xin_off wl_high vdd vdd in_off pl_in_off vdd 0 cim4t2t

* word line full swing, stored 0 and stored 1
vwl_zero wl_zero 0 pwl(0 {vdd} 1n {vdd} 2n 0)
xwl_zero wl_zero vdd vdd in_low pl_wl_zero vdd 0 cim4t2t
vwl_one wl_one 0 pwl(0 {vdd} 1n {vdd} 2n 0)
xwl_one wl_one vdd vdd in_low pl_wl_one vdd 0 cim4t2t

vwl_high wl_high 0 {vdd}
vin_low in_low 0 0

* stored states
.ic v(xbl_zero.q)=0 v(xbl_zero.qb)={vdd} v(xbl_one.q)={vdd} v(xbl_one.qb)=0
.ic v(xin_on.q)={vdd} v(xin_on.qb)=0 v(xin_off.q)=0 v(xin_off.qb)={vdd}
.ic v(xwl_zero.q)=0 v(xwl_zero.qb)={vdd} v(xwl_one.q)={vdd} v(xwl_one.qb)=0

.tran 1p 4n 0 2p

.control
run

* charge over the ramp and 2 ns of settling
meas tran q_bl_zero integ i(vbl_zero) from=0.5n to=4n
meas tran q_bl_one integ i(vbl_one) from=0.5n to=4n
meas tran q_in_on integ i(vin_on) from=0.5n to=4n
meas tran q_in_off integ i(vin_off) from=0.5n to=4n
meas tran q_wl_zero integ i(vwl_zero) from=0.5n to=4n
meas tran q_wl_one integ i(vwl_one) from=0.5n to=4n

* source current before the ramp and at the end
meas tran i_bl_zero_end find i(vbl_zero) at=4n
meas tran i_bl_one_end find i(vbl_one) at=4n
meas tran i_in_on_end find i(vin_on) at=4n
meas tran i_in_off_end find i(vin_off) at=4n
meas tran i_wl_zero_end find i(vwl_zero) at=4n
meas tran i_wl_one_end find i(vwl_one) at=4n
meas tran i_bl_one_start find i(vbl_one) at=0.9n
meas tran i_wl_zero_start find i(vwl_zero) at=0.9n

* internal nodes at the end
meas tran bl_zero_q_end find v(xbl_zero.q) at=4n
meas tran bl_one_q_end find v(xbl_one.q) at=4n
meas tran in_on_pl_start find v(pl_in_on) at=0.9n
meas tran in_on_pl_end find v(pl_in_on) at=4n
meas tran in_off_pl_end find v(pl_in_off) at=4n
meas tran wl_zero_q_end find v(xwl_zero.q) at=4n
meas tran wl_zero_qb_end find v(xwl_zero.qb) at=4n
meas tran wl_one_q_end find v(xwl_one.q) at=4n
meas tran wl_one_qb_end find v(xwl_one.qb) at=4n

* capacitance in fF, charge taken from each source over its step
let c_bl_zero_ff = q_bl_zero / (1.2 - 1.0) * 1e15
let c_bl_one_ff = q_bl_one / (1.2 - 1.0) * 1e15
let c_in_on_ff = -q_in_on / 1.2 * 1e15
let c_in_off_ff = -q_in_off / 1.2 * 1e15
let c_wl_zero_ff = q_wl_zero / 1.2 * 1e15
let c_wl_one_ff = q_wl_one / 1.2 * 1e15
print c_bl_zero_ff c_bl_one_ff c_in_on_ff c_in_off_ff c_wl_zero_ff c_wl_one_ff
.endc

.end
