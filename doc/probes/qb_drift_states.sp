QB drift under 32 IN pulses with the word line off
.include corner.inc
.include bitcell.sp
.include sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vwl wl 0 {vdd}
vbl bl 0 {vdd}
* reset PL, then evaluate with PRST low for the whole pulse train
vprst prst 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0)
vin in 0 pulse(0 {vdd} 2n 100p 100p 400p 1n 32)

xone q_one qb_one bl bl wl in pl_one vdd 0 cim4t2t
xpl_one pl_one prst vdd 0 product_line
xzero q_zero qb_zero bl bl wl in pl_zero vdd 0 cim4t2t
xpl_zero pl_zero prst vdd 0 product_line

.ic v(q_one)={vdd} v(qb_one)=0 v(q_zero)=0 v(qb_zero)={vdd}

.tran 1p 40n 0 5p

.meas tran one_qb_start find v(qb_one) at=1.9n
.meas tran one_qb_max max v(qb_one) from=1.9n to=40n
.meas tran one_qb_min min v(qb_one) from=1.9n to=40n
.meas tran one_qb_end find v(qb_one) at=40n
.meas tran zero_qb_start find v(qb_zero) at=1.9n
.meas tran zero_qb_max max v(qb_zero) from=1.9n to=40n
.meas tran zero_qb_min min v(qb_zero) from=1.9n to=40n
.meas tran zero_qb_end find v(qb_zero) at=40n
.meas tran zero_q_max max v(q_zero) from=1.9n to=40n
.meas tran one_pl_max max v(pl_one) from=1.9n to=40n
.meas tran zero_pl_max max v(pl_zero) from=1.9n to=40n
.end
