unselected cell storing one with its bitline held at 0 V
.include corner.inc
.include bitcell.sp
.include sg13g2_stdcell.spice

.param t_low=10u
.param t_fall=1n
.param t_zero={t_fall+100p}
.param t_back={t_zero+t_low}
.param t_stop={t_back+100p+40u}
.param t_end={t_stop-10n}

vdd vdd 0 {vdd}
vwl wl 0 {vdd}
vbl bl 0 pwl(0 {vdd} {t_fall} {vdd} {t_zero} 0 {t_back} 0 {t_back+100p} {vdd})
vblb blb 0 {vdd}
vin in 0 0
vprst prst 0 {vdd}

xcell q qb bl blb wl in pl vdd 0 cim4t2t
xpl pl prst vdd 0 product_line

.ic v(q)={vdd} v(qb)=0

.tran 1n {t_stop} 0 10n

.meas tran q_10n find v(q) at={t_zero+10n}
.meas tran q_100n find v(q) at={t_zero+100n}
.meas tran q_1u find v(q) at={t_zero+1u}
.meas tran q_10u find v(q) at={t_zero+10u}
.meas tran q_low_end find v(q) at={t_back}
.meas tran qb_low_end find v(qb) at={t_back}
.meas tran q_min min v(q)
.meas tran qb_max max v(qb)
.meas tran t_drop when v(q)={vdd-0.12} fall=1
.meas tran t_recover when v(q)={vdd-0.12} rise=1 from={t_back}
.meas tran q_end find v(q) at={t_end}
.meas tran qb_end find v(qb) at={t_end}
.end
