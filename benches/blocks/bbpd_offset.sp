* Bang-bang detector: decision at one fb delay, clock-to-early delay, resolution time and power
.include header.sp
.include cells.sp

.param td=0
.param prior=0
.param period=4n
.param edge=20p

Vdd vdd 0 {vdd}
Vdut vdd_dut 0 {vdd}

* reference, pulse source through a small inverter
Vref ref_source 0 pulse({vdd} 0 1n {edge} {edge} {period/2-edge} {period})
Nrsn ref ref_source 0 0 nmos_rvt l=20n nfin=4 aseo=4.752e-15 adeo=4.752e-15 pseo=3.04e-07 pdeo=3.04e-07
Nrsp ref ref_source vdd vdd pmos_rvt l=20n nfin=4 aseo=4.752e-15 adeo=4.752e-15 pseo=3.04e-07 pdeo=3.04e-07

* feedback, a counter-like inverter; the second reference edge sees fb at td, the first sees prior
Vfb fb_mid 0 pulse({vdd} 0 {1n+period+td} {edge} {edge} {period/2-edge} {period})
Vfbprior fb_source fb_mid pulse(0 {-prior*vdd} 0.4n {edge} {edge} 1.2n 100n)
Nfsn fb fb_source 0 0 nmos_rvt l=20n nfin=4 aseo=4.752e-15 adeo=4.752e-15 pseo=3.04e-07 pdeo=3.04e-07
Nfsp fb fb_source vdd vdd pmos_rvt l=20n nfin=4 aseo=4.752e-15 adeo=4.752e-15 pseo=3.04e-07 pdeo=3.04e-07

Xdut vdd_dut 0 ref fb early bbpd

* logic input
Nlon early_load early 0 0 nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07
Nlop early_load early vdd vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07

.csparam supply={vdd}
.options method=trap
.control
tran 0.5p 7.6n 0 1p
let half = supply/2
meas tran early_first find v(early) at=4.9n
meas tran early_level find v(early) at=7.5n
meas tran ref_rise when v(ref)=half rise=2
meas tran ref_fall when v(ref)=half fall=2
meas tran fb_rise when v(fb)=half td=4.5n rise=1
let split = v(xdut.early_b) - v(xdut.late_b)
meas tran resolved_early when split=-half td=4.9n fall=1
meas tran resolved_late when split=half td=4.9n rise=1
meas tran early_edge when v(early)=half td=6.5n cross=1
meas tran fb_true_rise trig v(xdut.fb_true) val=0.28 td=4.5n rise=1 targ v(xdut.fb_true) val=0.42 td=4.5n rise=1
meas tran fb_comp_fall trig v(xdut.fb_comp) val=0.42 td=4.5n fall=1 targ v(xdut.fb_comp) val=0.28 td=4.5n fall=1
meas tran supply_current avg i(vdut) from=3.5n to=7.5n
echo SIM_END
.endc
.end
