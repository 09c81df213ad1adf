* TSPC divide-by-2/3 prescaler
.subckt prescaler23 vdd vss clk rst mc out

* While rst is high, ck is held high and q1 low, so out (the counters' clock) stays
* low. When rst falls, out rises at once and the counters take their loaded state on
* that edge. The ring's edges reach the flops two inverters later, so out stays high
* for at least that long plus the clock-to-q1 delay and never gives a runt pulse.

* reset, released late to the ring
Nrsbp rstb rst vdd vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ 1 fin, three small gates
Nrsbn rstb rst vss vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as above
Nrslp rst_late rstb vdd vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as above
Nrsln rst_late rstb vss vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as above

* clock buffer, ckb = NOR(clk, rst_late)
Nckbh ckbu rst_late vdd vdd pmos_rvt l=20n nfin=4 aseo=4.752e-15 adeo=4.752e-15 pseo=3.04e-07 pdeo=3.04e-07  $ 4 fins, so the series device costs little on the falling ck edge
Nckbp ckb clk ckbu vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ 2 fins, the DCO node sees this gate
Nckbn ckb clk vss vss nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
Nckbr ckb rst_late vss vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ holds ck high in reset, not timing critical
Nckp ck ckb vdd vdd pmos_rvt l=20n nfin=6 aseo=7.128e-15 adeo=7.128e-15 pseo=4.12e-07 pdeo=4.12e-07  $ 6 fins for the eight clocked gates below
Nckn ck ckb vss vss nmos_rvt l=20n nfin=6 aseo=7.128e-15 adeo=7.128e-15 pseo=4.12e-07 pdeo=4.12e-07  $ as above

* flop 1, q1 next = NAND(q1, sel)
Nf1p1 f1a q1 vdd vdd pmos_rvt l=20n nfin=3 aseo=3.564e-15 adeo=3.564e-15 pseo=2.5e-07 pdeo=2.5e-07  $ 3 fins, this loop runs at the full DCO rate
Nf1p1m f1a sel vdd vdd pmos_rvt l=20n nfin=3 aseo=3.564e-15 adeo=3.564e-15 pseo=2.5e-07 pdeo=2.5e-07  $ as above
Nf1p2 f1x ck f1a vdd pmos_rvt l=20n nfin=3 aseo=3.564e-15 adeo=3.564e-15 pseo=2.5e-07 pdeo=2.5e-07  $ as above
Nf1n1 f1x q1 f1d vss nmos_rvt l=20n nfin=3 aseo=3.564e-15 adeo=3.564e-15 pseo=2.5e-07 pdeo=2.5e-07  $ as above
Nf1n1m f1d sel vss vss nmos_rvt l=20n nfin=3 aseo=3.564e-15 adeo=3.564e-15 pseo=2.5e-07 pdeo=2.5e-07  $ as above
Nf1p3 f1y ck vdd vdd pmos_rvt l=20n nfin=3 aseo=3.564e-15 adeo=3.564e-15 pseo=2.5e-07 pdeo=2.5e-07  $ as above
Nf1n2 f1y f1x f1b vss nmos_rvt l=20n nfin=3 aseo=3.564e-15 adeo=3.564e-15 pseo=2.5e-07 pdeo=2.5e-07  $ as above
Nf1n3 f1b ck vss vss nmos_rvt l=20n nfin=3 aseo=3.564e-15 adeo=3.564e-15 pseo=2.5e-07 pdeo=2.5e-07  $ as above
Nf1p4 q1 f1y vdd vdd pmos_rvt l=20n nfin=3 aseo=3.564e-15 adeo=3.564e-15 pseo=2.5e-07 pdeo=2.5e-07  $ as above
Nf1n4 q1 f1y f1c vss nmos_rvt l=20n nfin=3 aseo=3.564e-15 adeo=3.564e-15 pseo=2.5e-07 pdeo=2.5e-07  $ as above
Nf1n5 f1c ck vss vss nmos_rvt l=20n nfin=3 aseo=3.564e-15 adeo=3.564e-15 pseo=2.5e-07 pdeo=2.5e-07  $ as above

* q1 held low in reset, q2 is left free because q1 low sets both flops on the next edge
Nf1xr f1x rst_late vss vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ 1 fin, the clocked pull-up of f1x is off while ck is high
Nf1yr f1y rstb vdd vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ 1 fin, f1y has no other pull-up while ck is high

* flop 2, q2 next = NOT q1
Nf2p1 f2a q1 vdd vdd pmos_rvt l=20n nfin=3 aseo=3.564e-15 adeo=3.564e-15 pseo=2.5e-07 pdeo=2.5e-07  $ matched to flop 1 so q2 lands with q1
Nf2p2 f2x ck f2a vdd pmos_rvt l=20n nfin=3 aseo=3.564e-15 adeo=3.564e-15 pseo=2.5e-07 pdeo=2.5e-07  $ as above
Nf2n1 f2x q1 vss vss nmos_rvt l=20n nfin=3 aseo=3.564e-15 adeo=3.564e-15 pseo=2.5e-07 pdeo=2.5e-07  $ as above
Nf2p3 f2y ck vdd vdd pmos_rvt l=20n nfin=3 aseo=3.564e-15 adeo=3.564e-15 pseo=2.5e-07 pdeo=2.5e-07  $ as above
Nf2n2 f2y f2x f2b vss nmos_rvt l=20n nfin=3 aseo=3.564e-15 adeo=3.564e-15 pseo=2.5e-07 pdeo=2.5e-07  $ as above
Nf2n3 f2b ck vss vss nmos_rvt l=20n nfin=3 aseo=3.564e-15 adeo=3.564e-15 pseo=2.5e-07 pdeo=2.5e-07  $ as above
Nf2p4 q2 f2y vdd vdd pmos_rvt l=20n nfin=3 aseo=3.564e-15 adeo=3.564e-15 pseo=2.5e-07 pdeo=2.5e-07  $ as above
Nf2n4 q2 f2y f2c vss nmos_rvt l=20n nfin=3 aseo=3.564e-15 adeo=3.564e-15 pseo=2.5e-07 pdeo=2.5e-07  $ as above
Nf2n5 f2c ck vss vss nmos_rvt l=20n nfin=3 aseo=3.564e-15 adeo=3.564e-15 pseo=2.5e-07 pdeo=2.5e-07  $ as above

* mode gate, divide by 3 while mc is high
Nselpa sel q2 vdd vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ 2 fins, sel has two input periods to settle
Nselpb sel mc vdd vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
Nselna sel q2 sels vss nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
Nselnb sels mc vss vss nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above

* output buffer, low in reset
Nob1h ob1u rst vdd vdd pmos_rvt l=20n nfin=4 aseo=4.752e-15 adeo=4.752e-15 pseo=3.04e-07 pdeo=3.04e-07  $ 4 fins, in series with the q1 device
Nob1p ob1 q1 ob1u vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ small, q1 is dynamic and in the fast loop
Nob1n ob1 q1 vss vss nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
Nob1r ob1 rst vss vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ pulls out low in reset
Nob2p ob2 ob1 vdd vdd pmos_rvt l=20n nfin=4 aseo=4.752e-15 adeo=4.752e-15 pseo=3.04e-07 pdeo=3.04e-07  $ taper of about 2.5
Nob2n ob2 ob1 vss vss nmos_rvt l=20n nfin=4 aseo=4.752e-15 adeo=4.752e-15 pseo=3.04e-07 pdeo=3.04e-07  $ as above
Nob3p out ob2 vdd vdd pmos_rvt l=20n nfin=10 aseo=1.188e-14 adeo=1.188e-14 pseo=6.28e-07 pdeo=6.28e-07  $ 10 fins for six counter flops and the clock wire
Nob3n out ob2 vss vss nmos_rvt l=20n nfin=10 aseo=1.188e-14 adeo=1.188e-14 pseo=6.28e-07 pdeo=6.28e-07  $ as above
* wire loads
Cwckb ckb vss {0.15f*wire*cscale}
Cwck ck vss {0.15f*wire*cscale}
Cwf1a f1a vss {0.15f*wire*cscale}
Cwq1 q1 vss {0.15f*wire*cscale}
Cwsel sel vss {0.15f*wire*cscale}
Cwf1x f1x vss {0.15f*wire*cscale}
Cwf1d f1d vss {0.15f*wire*cscale}
Cwf1y f1y vss {0.15f*wire*cscale}
Cwf1b f1b vss {0.15f*wire*cscale}
Cwf1c f1c vss {0.15f*wire*cscale}
Cwf2a f2a vss {0.15f*wire*cscale}
Cwf2x f2x vss {0.15f*wire*cscale}
Cwf2y f2y vss {0.15f*wire*cscale}
Cwf2b f2b vss {0.15f*wire*cscale}
Cwq2 q2 vss {0.15f*wire*cscale}
Cwf2c f2c vss {0.15f*wire*cscale}
Cwsels sels vss {0.15f*wire*cscale}
Cwob1 ob1 vss {0.15f*wire*cscale}
Cwob2 ob2 vss {0.15f*wire*cscale}
Cwob1u ob1u vss {0.15f*wire*cscale}
Cwckbu ckbu vss {0.15f*wire*cscale}
Cwrstb rstb vss {0.15f*wire*cscale}
Cwrst_late rst_late vss {0.15f*wire*cscale}
.ends prescaler23
