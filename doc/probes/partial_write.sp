partial write: full word-line pulse on unwritten and early-released columns
.include corner.inc
.include bitcell.sp
.include sg13g2_stdcell.spice

.param cbl=20f

vdd vdd 0 {vdd}
vin in 0 0
vprst prst 0 {vdd}
* word line at 0 V for 1 ns, rise starts at 2.1 ns
vwl wl 0 pwl(0 {vdd} 1.0n {vdd} 1.1n 0 2.1n 0 2.2n {vdd})
vbl_high bl_high 0 {vdd}
* driven bitline low from 0.9 ns; early return starts 200 ps before the word line rises
vbl_early bl_early 0 pwl(0 {vdd} 0.8n {vdd} 0.9n 0 1.9n 0 2.0n {vdd})
vbl_late bl_late 0 pwl(0 {vdd} 0.8n {vdd} 0.9n 0 2.4n 0 2.5n {vdd})

* unwritten column, bitlines driven at VDD
xdriven_one q_driven_one qb_driven_one bl_high bl_high wl in pl_driven_one vdd 0 cim4t2t
xpl_driven_one pl_driven_one prst vdd 0 product_line
xdriven_zero q_driven_zero qb_driven_zero bl_high bl_high wl in pl_driven_zero vdd 0 cim4t2t
xpl_driven_zero pl_driven_zero prst vdd 0 product_line

* unwritten column, bitlines precharged and floating
xfloat_one q_float_one qb_float_one bl_float_one blb_float_one wl in pl_float_one vdd 0 cim4t2t
xpl_float_one pl_float_one prst vdd 0 product_line
cbl_float_one bl_float_one 0 {cbl}
cblb_float_one blb_float_one 0 {cbl}
xfloat_zero q_float_zero qb_float_zero bl_float_zero blb_float_zero wl in pl_float_zero vdd 0 cim4t2t
xpl_float_zero pl_float_zero prst vdd 0 product_line
cbl_float_zero bl_float_zero 0 {cbl}
cblb_float_zero blb_float_zero 0 {cbl}

* written column, driven bitline returns early
xearly_one q_early_one qb_early_one bl_high bl_early wl in pl_early_one vdd 0 cim4t2t
xpl_early_one pl_early_one prst vdd 0 product_line
xearly_zero q_early_zero qb_early_zero bl_early bl_high wl in pl_early_zero vdd 0 cim4t2t
xpl_early_zero pl_early_zero prst vdd 0 product_line

* written column, driven bitline returns 200 ps after the word line is off
xlate_one q_late_one qb_late_one bl_high bl_late wl in pl_late_one vdd 0 cim4t2t
xpl_late_one pl_late_one prst vdd 0 product_line
xlate_zero q_late_zero qb_late_zero bl_late bl_high wl in pl_late_zero vdd 0 cim4t2t
xpl_late_zero pl_late_zero prst vdd 0 product_line

* unwritten cells keep their state; written cells start from the opposite state
.ic v(q_driven_one)={vdd} v(qb_driven_one)=0 v(q_driven_zero)=0 v(qb_driven_zero)={vdd}
.ic v(q_float_one)={vdd} v(qb_float_one)=0 v(q_float_zero)=0 v(qb_float_zero)={vdd}
.ic v(bl_float_one)={vdd} v(blb_float_one)={vdd} v(bl_float_zero)={vdd} v(blb_float_zero)={vdd}
.ic v(q_early_one)=0 v(qb_early_one)={vdd} v(q_early_zero)={vdd} v(qb_early_zero)=0
.ic v(q_late_one)=0 v(qb_late_one)={vdd} v(q_late_zero)={vdd} v(qb_late_zero)=0

.tran 1p 8n 0 5p

.meas tran driven_one_low max v(qb_driven_one) from=1n to=2.2n
.meas tran driven_zero_low max v(q_driven_zero) from=1n to=2.2n
.meas tran float_one_low max v(qb_float_one) from=1n to=2.2n
.meas tran float_zero_low max v(q_float_zero) from=1n to=2.2n
.meas tran driven_one_pulse_q find v(q_driven_one) at=2.1n
.meas tran driven_one_pulse_qb find v(qb_driven_one) at=2.1n
.meas tran driven_zero_pulse_q find v(q_driven_zero) at=2.1n
.meas tran driven_zero_pulse_qb find v(qb_driven_zero) at=2.1n
.meas tran float_one_pulse_q find v(q_float_one) at=2.1n
.meas tran float_one_pulse_qb find v(qb_float_one) at=2.1n
.meas tran float_zero_pulse_q find v(q_float_zero) at=2.1n
.meas tran float_zero_pulse_qb find v(qb_float_zero) at=2.1n
.meas tran early_one_pulse_q find v(q_early_one) at=2.1n
.meas tran early_one_pulse_qb find v(qb_early_one) at=2.1n
.meas tran early_zero_pulse_q find v(q_early_zero) at=2.1n
.meas tran early_zero_pulse_qb find v(qb_early_zero) at=2.1n
.meas tran driven_one_end_q find v(q_driven_one) at=8n
.meas tran driven_one_end_qb find v(qb_driven_one) at=8n
.meas tran driven_zero_end_q find v(q_driven_zero) at=8n
.meas tran driven_zero_end_qb find v(qb_driven_zero) at=8n
.meas tran float_one_end_q find v(q_float_one) at=8n
.meas tran float_one_end_qb find v(qb_float_one) at=8n
.meas tran float_zero_end_q find v(q_float_zero) at=8n
.meas tran float_zero_end_qb find v(qb_float_zero) at=8n
.meas tran early_one_end_q find v(q_early_one) at=8n
.meas tran early_one_end_qb find v(qb_early_one) at=8n
.meas tran early_zero_end_q find v(q_early_zero) at=8n
.meas tran early_zero_end_qb find v(qb_early_zero) at=8n
.meas tran late_one_end_q find v(q_late_one) at=8n
.meas tran late_one_end_qb find v(qb_late_one) at=8n
.meas tran late_zero_end_q find v(q_late_zero) at=8n
.meas tran late_zero_end_qb find v(qb_late_zero) at=8n
.end
