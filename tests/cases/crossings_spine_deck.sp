* Test input: a block deck that measures two figures and prints two more
.include header.sp
.include cells.sp
.control
tran 1p 1n
meas tran in_rise trig v(in) val=0.1 rise=1 targ v(in) val=0.5 rise=1
MEAS TRAN Delay_Fall trig v(in) val=0.35 fall=1 targ v(out) val=0.35 fall=1
let duty_pct = 50
print duty_pct power_mw
echo SIM_END
.endc
.end
