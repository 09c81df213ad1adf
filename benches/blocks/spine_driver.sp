* Spine driver at 4 GHz: delay, spine edges, duty and power
.include header.sp
.include cells.sp

.param period=250p
.param edge=20p
.param ring_load=4.5f

Vdd vdd 0 {vdd}
Vdut vdd_dut 0 {vdd}

* ring-like clock, pulse source through an inverter with the ring node's own load
Vclock clock_source 0 pulse({vdd} 0 50p {edge} {edge} {period/2-edge} {period})
Nsrn in clock_source 0 0 nmos_rvt l=20n nfin=3 aseo=3.564e-15 adeo=3.564e-15 pseo=2.5e-07 pdeo=2.5e-07
Nsrp in clock_source vdd vdd pmos_rvt l=20n nfin=4 aseo=4.752e-15 adeo=4.752e-15 pseo=3.04e-07 pdeo=3.04e-07
Cring in 0 {ring_load*cscale}

Xdut vdd_dut 0 in out spine_driver
Cspine out 0 {100f*cscale}

.csparam supply={vdd}
.options method=trap
.control
tran 0.5p 2.1n 0 0.5p
let half = supply/2
let low = 0.2*supply
let high = 0.8*supply
meas tran in_rise trig v(in) val=low td=1.04n rise=1 targ v(in) val=high td=1.04n rise=1
meas tran in_fall trig v(in) val=high td=1.04n fall=1 targ v(in) val=low td=1.04n fall=1
meas tran delay_rise trig v(in) val=half td=1.04n rise=1 targ v(out) val=half td=1.04n rise=1
meas tran delay_fall trig v(in) val=half td=1.04n fall=1 targ v(out) val=half td=1.04n fall=1
meas tran high_start when v(out)=half td=1.04n rise=1
meas tran high_end when v(out)=half td=$&high_start fall=1
meas tran next_start when v(out)=half td=$&high_end rise=1
let rise_window = high_start - 0.1n
meas tran out_rise trig v(out) val=low td=$&rise_window rise=1 targ v(out) val=high td=$&rise_window rise=1
meas tran out_fall trig v(out) val=high td=$&high_start fall=1 targ v(out) val=low td=$&high_start fall=1
meas tran in_high_start when v(in)=half td=1.04n rise=1
meas tran in_high_end when v(in)=half td=1.04n fall=1
meas tran in_next_start when v(in)=half td=1.04n rise=2
meas tran supply_current avg i(vdut) from=1.05n to=2.05n
let duty_pct = 100*(high_end - high_start)/(next_start - high_start)
let power_mw = -1e3*supply_current*supply
let in_duty_pct = 100*(in_high_end - in_high_start)/(in_next_start - in_high_start)
print in_duty_pct duty_pct power_mw
echo SIM_END
.endc
.end
