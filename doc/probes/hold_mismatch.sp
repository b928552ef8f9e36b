hold with mismatch, WL and both bitlines at VDD for 10 us
.include corner.inc
.include bitcell.sp
.include sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vwl wl 0 {vdd}
vbl bl 0 {vdd}
vin in 0 0
vprst prst 0 {vdd}

xone q_one qb_one bl bl wl in pl_one vdd 0 cim4t2t
xpl_one pl_one prst vdd 0 product_line
xzero q_zero qb_zero bl bl wl in pl_zero vdd 0 cim4t2t
xpl_zero pl_zero prst vdd 0 product_line

* written state, released at t=0
.ic v(q_one)={vdd} v(qb_one)=0 v(q_zero)=0 v(qb_zero)={vdd}

.tran 1n 10u 0 10n

.meas tran one_q_min min v(q_one)
.meas tran one_qb_max max v(qb_one)
.meas tran zero_q_max max v(q_zero)
.meas tran zero_qb_min min v(qb_zero)
.meas tran one_q_end find v(q_one) at=10u
.meas tran one_qb_end find v(qb_one) at=10u
.meas tran zero_q_end find v(q_zero) at=10u
.meas tran zero_qb_end find v(qb_zero) at=10u
.meas tran one_q_start find v(q_one) at=0
.meas tran zero_qb_start find v(qb_zero) at=0

* threshold offsets drawn for the devices that set each high node
.control
run
print @n.xone.xmn1.nsg13_lv_nmos[delvto] @n.xone.xmp1.nsg13_lv_pmos[delvto]
print @n.xzero.xmn2.nsg13_lv_nmos[delvto] @n.xzero.xmp2.nsg13_lv_pmos[delvto]
.endc
.end
