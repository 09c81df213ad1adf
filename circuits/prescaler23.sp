* TSPC divide-by-2/3 prescaler
.subckt prescaler23 vdd vss clk mc out

* clock buffer
Nckbp ckb clk vdd vdd pmos_rvt l=20n nfin=2          $ 2 fins, the DCO node sees this gate
Nckbn ckb clk vss vss nmos_rvt l=20n nfin=2          $ as above
Nckp ck ckb vdd vdd pmos_rvt l=20n nfin=6            $ 6 fins for the eight clocked gates below
Nckn ck ckb vss vss nmos_rvt l=20n nfin=6            $ as above

* flop 1, q1 next = NAND(q1, sel)
Nf1p1 f1a q1 vdd vdd pmos_rvt l=20n nfin=3           $ 3 fins, this loop runs at the full DCO rate
Nf1p1m f1a sel vdd vdd pmos_rvt l=20n nfin=3         $ as above
Nf1p2 f1x ck f1a vdd pmos_rvt l=20n nfin=3           $ as above
Nf1n1 f1x q1 f1d vss nmos_rvt l=20n nfin=3           $ as above
Nf1n1m f1d sel vss vss nmos_rvt l=20n nfin=3         $ as above
Nf1p3 f1y ck vdd vdd pmos_rvt l=20n nfin=3           $ as above
Nf1n2 f1y f1x f1b vss nmos_rvt l=20n nfin=3          $ as above
Nf1n3 f1b ck vss vss nmos_rvt l=20n nfin=3           $ as above
Nf1p4 q1 f1y vdd vdd pmos_rvt l=20n nfin=3           $ as above
Nf1n4 q1 f1y f1c vss nmos_rvt l=20n nfin=3           $ as above
Nf1n5 f1c ck vss vss nmos_rvt l=20n nfin=3           $ as above

* flop 2, q2 next = NOT q1
Nf2p1 f2a q1 vdd vdd pmos_rvt l=20n nfin=3           $ matched to flop 1 so q2 lands with q1
Nf2p2 f2x ck f2a vdd pmos_rvt l=20n nfin=3           $ as above
Nf2n1 f2x q1 vss vss nmos_rvt l=20n nfin=3           $ as above
Nf2p3 f2y ck vdd vdd pmos_rvt l=20n nfin=3           $ as above
Nf2n2 f2y f2x f2b vss nmos_rvt l=20n nfin=3          $ as above
Nf2n3 f2b ck vss vss nmos_rvt l=20n nfin=3           $ as above
Nf2p4 q2 f2y vdd vdd pmos_rvt l=20n nfin=3           $ as above
Nf2n4 q2 f2y f2c vss nmos_rvt l=20n nfin=3           $ as above
Nf2n5 f2c ck vss vss nmos_rvt l=20n nfin=3           $ as above

* mode gate, divide by 3 while mc is high
Nselpa sel q2 vdd vdd pmos_rvt l=20n nfin=2          $ 2 fins, sel has two input periods to settle
Nselpb sel mc vdd vdd pmos_rvt l=20n nfin=2          $ as above
Nselna sel q2 sels vss nmos_rvt l=20n nfin=2         $ as above
Nselnb sels mc vss vss nmos_rvt l=20n nfin=2         $ as above

* output buffer
Nob1p ob1 q1 vdd vdd pmos_rvt l=20n nfin=2           $ small, q1 is dynamic and in the fast loop
Nob1n ob1 q1 vss vss nmos_rvt l=20n nfin=2           $ as above
Nob2p ob2 ob1 vdd vdd pmos_rvt l=20n nfin=4          $ taper of about 2.5
Nob2n ob2 ob1 vss vss nmos_rvt l=20n nfin=4          $ as above
Nob3p out ob2 vdd vdd pmos_rvt l=20n nfin=10         $ 10 fins for six counter flops and the clock wire
Nob3n out ob2 vss vss nmos_rvt l=20n nfin=10         $ as above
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
.ends prescaler23
