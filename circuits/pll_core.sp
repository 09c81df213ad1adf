* PLL core: DCO on its regulated rail, divider, detector and spine driver
.subckt pll_core vdd vss ref en divrst bypass band6 band5 band4 band3 band2 band1 band0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 p3 p2 p1 p0 s1 s0 spine fb early

* enable driver
* Two inverters buffer the logic's 1k line, so the DCO's enable gets a sharp
* edge. Driven straight through that line, the pin stalled transients on a time
* step too small while the hold devices still sat on it.
Nenan en_b en vss vss nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ light load on the logic's line
Nenap en_b en vdd vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
Nenbn en_dco en_b vss vss nmos_rvt l=20n nfin=16 aseo=1.9008e-14 adeo=1.9008e-14 pseo=9.52e-07 pdeo=9.52e-07  $ two thirds of the DCO's 24-fin enable inverter
Nenbp en_dco en_b vdd vdd pmos_rvt l=20n nfin=16 aseo=1.9008e-14 adeo=1.9008e-14 pseo=9.52e-07 pdeo=9.52e-07  $ as above
Cwen_b en_b vss {0.15f*wire*cscale}
Cwen_dco en_dco vss {0.15f*wire*cscale}

* DCO rail
* Only the DCO sits on the rail. Everything else in the core stays on vdd.
Xsupply vdd vss bypass rail dco_supply

* oscillator and spine
Xdco rail vss en_dco band6 band5 band4 band3 band2 band1 band0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 outp outn dco
Xspine vdd vss outp spine spine_driver
Cspine spine vss {100f*cscale}                    $ the fabric clock spine

* outn sees the spine driver's first stage as well as the prescaler
Nndummy dummy outn vss vss nmos_rvt l=20n nfin=4 aseo=4.752e-15 adeo=4.752e-15 pseo=3.04e-07 pdeo=3.04e-07  $ copy of the spine driver's input stage
Npdummy dummy outn vdd vdd pmos_rvt l=20n nfin=4 aseo=4.752e-15 adeo=4.752e-15 pseo=3.04e-07 pdeo=3.04e-07  $ as above
Cwdummy dummy vss {0.15f*wire*cscale}

* divider, N = 2P + S, restarted by divrst
Xpre vdd vss outn divrst mc pclk prescaler23
Xswallow vdd vss pclk divrst load s1 s0 mc swallow_counter
Xprogram vdd vss pclk divrst p3 p2 p1 p0 load fb program_counter
Cwoutp outp vss {0.15f*wire*cscale}
Cwoutn outn vss {0.15f*wire*cscale}
Cwmc mc vss {0.15f*wire*cscale}
Cwpclk pclk vss {0.15f*wire*cscale}
Cwload load vss {0.15f*wire*cscale}
Cwfb fb vss {0.15f*wire*cscale}

* detector
Xbbpd vdd vss ref fb early bbpd
.ends pll_core
