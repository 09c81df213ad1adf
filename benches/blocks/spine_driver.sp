* Spine driver on the running DCO: delay, spine edges, duty and power
.include header.sp
.include cells.sp

* The DCO's pin sits on an ideal source at 0.76 of the supply, within 1 mV of
* the regulator's settled rail at every corner.
.param rail={0.76*vdd}
.param ramp=50p

Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vdut vdd_dut 0 pwl(0 0 {ramp} {vdd})
Vrail rail 0 pwl(0 0 {ramp} {rail})
Ven en_source 0 pwl(0 0 100p 0 120p {vdd})
Ren en_source en {1k*rscale}

* band 13, fine 169: 4.0 GHz at typical
Vband6 band6 0 0
Vband5 band5 0 0
Vband4 band4 0 0
Vband3 band3 0 pwl(0 0 {ramp} {vdd})
Vband2 band2 0 pwl(0 0 {ramp} {vdd})
Vband1 band1 0 0
Vband0 band0 0 pwl(0 0 {ramp} {vdd})
Vfine7 fine7 0 pwl(0 0 {ramp} {vdd})
Vfine6 fine6 0 0
Vfine5 fine5 0 pwl(0 0 {ramp} {vdd})
Vfine4 fine4 0 0
Vfine3 fine3 0 pwl(0 0 {ramp} {vdd})
Vfine2 fine2 0 0
Vfine1 fine1 0 0
Vfine0 fine0 0 pwl(0 0 {ramp} {vdd})

Xdco rail 0 en band6 band5 band4 band3 band2 band1 band0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 outp outn dco
Cwoutp outp 0 {0.15f*wire*cscale}
Cwoutn outn 0 {0.15f*wire*cscale}

Xdut vdd_dut 0 outp out spine_driver
Cspine out 0 {100f*cscale}

* outn carries a copy of the spine's input stage and the prescaler's clock input
Ndumn dummy outn 0 0 nmos_slvt l=20n nfin=4 aseo=4.752e-15 adeo=4.752e-15 pseo=3.04e-07 pdeo=3.04e-07
Ndump dummy outn vdd vdd pmos_rvt l=20n nfin=3 aseo=3.564e-15 adeo=3.564e-15 pseo=2.5e-07 pdeo=2.5e-07
Ndivn divider outn 0 0 nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07
Ndivp divider outn vdd vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07
Cdummy dummy 0 {20f*cscale}
Cdivider divider 0 {20f*cscale}

.csparam supply={vdd}
.csparam swing={0.76*vdd}
.options method=trap rshunt=1e12
.control
tran 0.5p 4n 0 2p uic
let half = supply/2
let low = 0.2*supply
let high = 0.8*supply
let ring_half = swing/2
meas tran high_start when v(out)=half td=1.2n rise=1
meas tran high_end when v(out)=half td=$&high_start fall=1
meas tran next_start when v(out)=half td=$&high_start rise=1
meas tran last_start when v(out)=half td=$&high_start rise=5
let rise_window = high_start - 0.1n
meas tran out_rise trig v(out) val=low td=$&rise_window rise=1 targ v(out) val=high td=$&rise_window rise=1
meas tran out_fall trig v(out) val=high td=$&high_start fall=1 targ v(out) val=low td=$&high_start fall=1
let ring_window = high_start - 0.3n
meas tran in_high_start when v(outp)=ring_half td=$&ring_window rise=1
meas tran in_high_end when v(outp)=ring_half td=$&in_high_start fall=1
meas tran in_next_start when v(outp)=ring_half td=$&in_high_start rise=1
meas tran in_low_start when v(outp)=ring_half td=$&ring_window fall=1
meas tran delay_rise trig v(outp) val=ring_half td=$&ring_window rise=1 targ v(out) val=half td=$&in_high_start rise=1
meas tran delay_fall trig v(outp) val=ring_half td=$&ring_window fall=1 targ v(out) val=half td=$&in_low_start fall=1
meas tran supply_current avg i(vdut) from=$&high_start to=$&last_start
meas tran ring_low min v(outp) from=$&high_start to=$&last_start
meas tran ring_high max v(outp) from=$&high_start to=$&last_start
let duty_pct = 100*(high_end - high_start)/(next_start - high_start)
let in_duty_pct = 100*(in_high_end - in_high_start)/(in_next_start - in_high_start)
let freq_ghz = 5e-9/(last_start - high_start)
let power_mw = -1e3*supply_current*supply
let delay_rise_ps = 1e12*delay_rise
let delay_fall_ps = 1e12*delay_fall
let out_rise_ps = 1e12*out_rise
let out_fall_ps = 1e12*out_fall
print freq_ghz in_duty_pct duty_pct power_mw delay_rise_ps delay_fall_ps out_rise_ps out_fall_ps ring_low ring_high
echo SIM_END
.endc
.end
