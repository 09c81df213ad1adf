* Clock spine driver: four tapered inverters, non-inverting from the DCO outp node
.subckt spine_driver vdd vss in out

* stage 1, the only load on the ring
Ns1n stage1 in vss vss nmos_rvt l=20n nfin=4 aseo=4.752e-15 adeo=4.752e-15 pseo=3.04e-07 pdeo=3.04e-07  $ 4-fin input keeps the ring node load small
Ns1p stage1 in vdd vdd pmos_rvt l=20n nfin=4 aseo=4.752e-15 adeo=4.752e-15 pseo=3.04e-07 pdeo=3.04e-07  $ equal fins, rvt pmos nearly as strong as the nmos

* stage 2
Ns2n stage2 stage1 vss vss nmos_rvt l=20n nfin=12 aseo=1.4256e-14 adeo=1.4256e-14 pseo=7.36e-07 pdeo=7.36e-07  $ taper of 3
Ns2p stage2 stage1 vdd vdd pmos_rvt l=20n nfin=12 aseo=1.4256e-14 adeo=1.4256e-14 pseo=7.36e-07 pdeo=7.36e-07  $ taper of 3

* stage 3
Ns3n stage3 stage2 vss vss nmos_rvt l=20n nfin=34 aseo=4.0392e-14 adeo=4.0392e-14 pseo=1.924e-06 pdeo=1.924e-06  $ taper of 3, narrower than the pmos to even out the delays
Ns3p stage3 stage2 vdd vdd pmos_rvt l=20n nfin=44 aseo=5.2272e-14 adeo=5.2272e-14 pseo=2.464e-06 pdeo=2.464e-06  $ taper of 3, wider to drive the larger output pmos

* stage 4 onto the spine
Ns4n out stage3 vss vss nmos_rvt l=20n nfin=108 aseo=1.28304e-13 adeo=1.28304e-13 pseo=5.92e-06 pdeo=5.92e-06  $ 20-80% edge about 15 ps on 100 fF
Ns4p out stage3 vdd vdd pmos_rvt l=20n nfin=132 aseo=1.56816e-13 adeo=1.56816e-13 pseo=7.216e-06 pdeo=7.216e-06  $ a fifth wider than the nmos for equal rise and fall

* wire loads
Cwstage1 stage1 vss {0.15f*wire*cscale}
Cwstage2 stage2 vss {0.15f*wire*cscale}
Cwstage3 stage3 vss {0.15f*wire*cscale}

.ends spine_driver
