read with word-line underdrive, 20 fF floating bitlines
.include corner.inc
.include bitcell.sp
.include sg13g2_stdcell.spice

.param vwlr={vdd-0.5}
.param cbl=20f

vdd vdd 0 {vdd}
vwl wl 0 pwl(0 {vdd} 0.2n {vdd} 0.3n {vwlr})
vin in 0 0
vprst prst 0 {vdd}

xone q_one qb_one bl_one blb_one wl in pl_one vdd 0 cim4t2t
xpl_one pl_one prst vdd 0 product_line
cbl_one bl_one 0 {cbl}
cblb_one blb_one 0 {cbl}
xzero q_zero qb_zero bl_zero blb_zero wl in pl_zero vdd 0 cim4t2t
xpl_zero pl_zero prst vdd 0 product_line
cbl_zero bl_zero 0 {cbl}
cblb_zero blb_zero 0 {cbl}
esplit_one split_one 0 bl_one blb_one 1
esplit_zero split_zero 0 bl_zero blb_zero 1

* written state and precharged bitlines, released at t=0
.ic v(q_one)={vdd} v(qb_one)=0 v(q_zero)=0 v(qb_zero)={vdd}
.ic v(bl_one)={vdd} v(blb_one)={vdd} v(bl_zero)={vdd} v(blb_zero)={vdd}

.tran 1p 40.3n 0 5p

* word line reaches vwlr at 0.3 ns; sense at 1, 2 and 5 ns after that
.meas tran one_split_1 find v(split_one) at=1.3n
.meas tran one_split_2 find v(split_one) at=2.3n
.meas tran one_split_5 find v(split_one) at=5.3n
.meas tran zero_split_1 find v(split_zero) at=1.3n
.meas tran zero_split_2 find v(split_zero) at=2.3n
.meas tran zero_split_5 find v(split_zero) at=5.3n
.meas tran one_t50 when v(split_one)=0.05 cross=1
.meas tran zero_t50 when v(split_zero)=-0.05 cross=1

* read disturb: low node is qb for a stored one, q for a stored zero
.meas tran one_low_1 max v(qb_one) from=0 to=1.3n
.meas tran one_low_2 max v(qb_one) from=0 to=2.3n
.meas tran one_low_5 max v(qb_one) from=0 to=5.3n
.meas tran zero_low_1 max v(q_zero) from=0 to=1.3n
.meas tran zero_low_2 max v(q_zero) from=0 to=2.3n
.meas tran zero_low_5 max v(q_zero) from=0 to=5.3n
.meas tran one_low_all max v(qb_one)
.meas tran zero_low_all max v(q_zero)
.meas tran one_q_end find v(q_one) at=40.2n
.meas tran one_qb_end find v(qb_one) at=40.2n
.meas tran zero_q_end find v(q_zero) at=40.2n
.meas tran zero_qb_end find v(qb_zero) at=40.2n
.end
