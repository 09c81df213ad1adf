* Ring DCO: four pseudo-differential stages, 7-bit band bank, 8-bit fine bank
.subckt dco vdd vss en band6 band5 band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 outp outn

* enable
* The header and footer are off while en is low, so the hold devices below
* do not fight stage 1 on live rails. The ring's switching kicks their gates
* through the overlap, so each gate has a wide driver and a decoupling
* capacitor to the rail it would otherwise be tied to. That keeps the kick and
* the drivers' own noise off the header and footer.
Nen1n en_x en vss vss nmos_rvt l=20n nfin=24 aseo=2.8512e-14 adeo=2.8512e-14 pseo=1.384e-06 pdeo=1.384e-06 $ light load on the en pin
Nen1p en_x en vdd vdd pmos_rvt l=20n nfin=24 aseo=2.8512e-14 adeo=2.8512e-14 pseo=1.384e-06 pdeo=1.384e-06 $ as above
Nen2n en_d en_x vss vss nmos_rvt l=20n nfin=120 aseo=1.4256e-13 adeo=1.4256e-13 pseo=6.568e-06 pdeo=6.568e-06 $ an eighth of the 950 gate fins on en_d
Nen2p en_d en_x vdd vdd pmos_rvt l=20n nfin=120 aseo=1.4256e-13 adeo=1.4256e-13 pseo=6.568e-06 pdeo=6.568e-06 $ holds the footer's gate at vdd when running
Nen3n en_b en_d vss vss nmos_rvt l=20n nfin=120 aseo=1.4256e-13 adeo=1.4256e-13 pseo=6.568e-06 pdeo=6.568e-06 $ holds the header's gate at 0 V when running
Nen3p en_b en_d vdd vdd pmos_rvt l=20n nfin=120 aseo=1.4256e-13 adeo=1.4256e-13 pseo=6.568e-06 pdeo=6.568e-06 $ as above
Cdhead en_b vss {100f*cscale} $ five times the header's 20 fF gate
Cdfoot en_d vdd {100f*cscale} $ as above, to vdd like the footer's old gate

* ring rails, lightly starved, off while en is low
Nhead vdd_ring en_b vdd vdd pmos_rvt l=20n nfin=470 aseo=5.5836e-13 adeo=5.5836e-13 pseo=2.5468e-05 pdeo=2.5468e-05 $ 2.94 times a main inverter, sets band 0 at slow just above the range
Nfoot vss_ring en_d vss vss nmos_rvt l=20n nfin=470 aseo=5.5836e-13 adeo=5.5836e-13 pseo=2.5468e-05 pdeo=2.5468e-05 $ matches the header

* stage 1, crossed input closes the ring
Nm1an a1 outn vss_ring vss nmos_rvt l=40n nfin=160 aseo=1.9008e-13 adeo=1.9008e-13 pseo=8.728e-06 pdeo=8.728e-06 $ 160 fins set the drive for about 2 mW at 4 GHz, l=40n for flicker noise
Nm1ap a1 outn vdd_ring vdd pmos_rvt l=40n nfin=160 aseo=1.9008e-13 adeo=1.9008e-13 pseo=8.728e-06 pdeo=8.728e-06 $ equal fins, the rvt pmos is nearly as strong as the nmos
Nx1an a1 b1 vss_ring vss nmos_rvt l=40n nfin=110 aseo=1.3068e-13 adeo=1.3068e-13 pseo=6.028e-06 pdeo=6.028e-06 $ 110/160 of the main inverter holds the sides in opposition without latching
Nx1ap a1 b1 vdd_ring vdd pmos_rvt l=40n nfin=110 aseo=1.3068e-13 adeo=1.3068e-13 pseo=6.028e-06 pdeo=6.028e-06 $ same ratio as the nmos
Nm1bn b1 outp vss_ring vss nmos_rvt l=40n nfin=160 aseo=1.9008e-13 adeo=1.9008e-13 pseo=8.728e-06 pdeo=8.728e-06 $ main inverter
Nm1bp b1 outp vdd_ring vdd pmos_rvt l=40n nfin=160 aseo=1.9008e-13 adeo=1.9008e-13 pseo=8.728e-06 pdeo=8.728e-06 $ main inverter
Nx1bn b1 a1 vss_ring vss nmos_rvt l=40n nfin=110 aseo=1.3068e-13 adeo=1.3068e-13 pseo=6.028e-06 pdeo=6.028e-06 $ coupling inverter
Nx1bp b1 a1 vdd_ring vdd pmos_rvt l=40n nfin=110 aseo=1.3068e-13 adeo=1.3068e-13 pseo=6.028e-06 pdeo=6.028e-06 $ coupling inverter

* stage 2
Nm2an a2 a1 vss_ring vss nmos_rvt l=40n nfin=160 aseo=1.9008e-13 adeo=1.9008e-13 pseo=8.728e-06 pdeo=8.728e-06 $ main inverter
Nm2ap a2 a1 vdd_ring vdd pmos_rvt l=40n nfin=160 aseo=1.9008e-13 adeo=1.9008e-13 pseo=8.728e-06 pdeo=8.728e-06 $ main inverter
Nx2an a2 b2 vss_ring vss nmos_rvt l=40n nfin=110 aseo=1.3068e-13 adeo=1.3068e-13 pseo=6.028e-06 pdeo=6.028e-06 $ coupling inverter
Nx2ap a2 b2 vdd_ring vdd pmos_rvt l=40n nfin=110 aseo=1.3068e-13 adeo=1.3068e-13 pseo=6.028e-06 pdeo=6.028e-06 $ coupling inverter
Nm2bn b2 b1 vss_ring vss nmos_rvt l=40n nfin=160 aseo=1.9008e-13 adeo=1.9008e-13 pseo=8.728e-06 pdeo=8.728e-06 $ main inverter
Nm2bp b2 b1 vdd_ring vdd pmos_rvt l=40n nfin=160 aseo=1.9008e-13 adeo=1.9008e-13 pseo=8.728e-06 pdeo=8.728e-06 $ main inverter
Nx2bn b2 a2 vss_ring vss nmos_rvt l=40n nfin=110 aseo=1.3068e-13 adeo=1.3068e-13 pseo=6.028e-06 pdeo=6.028e-06 $ coupling inverter
Nx2bp b2 a2 vdd_ring vdd pmos_rvt l=40n nfin=110 aseo=1.3068e-13 adeo=1.3068e-13 pseo=6.028e-06 pdeo=6.028e-06 $ coupling inverter

* stage 3
Nm3an a3 a2 vss_ring vss nmos_rvt l=40n nfin=160 aseo=1.9008e-13 adeo=1.9008e-13 pseo=8.728e-06 pdeo=8.728e-06 $ main inverter
Nm3ap a3 a2 vdd_ring vdd pmos_rvt l=40n nfin=160 aseo=1.9008e-13 adeo=1.9008e-13 pseo=8.728e-06 pdeo=8.728e-06 $ main inverter
Nx3an a3 b3 vss_ring vss nmos_rvt l=40n nfin=110 aseo=1.3068e-13 adeo=1.3068e-13 pseo=6.028e-06 pdeo=6.028e-06 $ coupling inverter
Nx3ap a3 b3 vdd_ring vdd pmos_rvt l=40n nfin=110 aseo=1.3068e-13 adeo=1.3068e-13 pseo=6.028e-06 pdeo=6.028e-06 $ coupling inverter
Nm3bn b3 b2 vss_ring vss nmos_rvt l=40n nfin=160 aseo=1.9008e-13 adeo=1.9008e-13 pseo=8.728e-06 pdeo=8.728e-06 $ main inverter
Nm3bp b3 b2 vdd_ring vdd pmos_rvt l=40n nfin=160 aseo=1.9008e-13 adeo=1.9008e-13 pseo=8.728e-06 pdeo=8.728e-06 $ main inverter
Nx3bn b3 a3 vss_ring vss nmos_rvt l=40n nfin=110 aseo=1.3068e-13 adeo=1.3068e-13 pseo=6.028e-06 pdeo=6.028e-06 $ coupling inverter
Nx3bp b3 a3 vdd_ring vdd pmos_rvt l=40n nfin=110 aseo=1.3068e-13 adeo=1.3068e-13 pseo=6.028e-06 pdeo=6.028e-06 $ coupling inverter

* stage 4
Nm4an outp a3 vss_ring vss nmos_rvt l=40n nfin=160 aseo=1.9008e-13 adeo=1.9008e-13 pseo=8.728e-06 pdeo=8.728e-06 $ main inverter
Nm4ap outp a3 vdd_ring vdd pmos_rvt l=40n nfin=160 aseo=1.9008e-13 adeo=1.9008e-13 pseo=8.728e-06 pdeo=8.728e-06 $ main inverter
Nx4an outp outn vss_ring vss nmos_rvt l=40n nfin=110 aseo=1.3068e-13 adeo=1.3068e-13 pseo=6.028e-06 pdeo=6.028e-06 $ coupling inverter
Nx4ap outp outn vdd_ring vdd pmos_rvt l=40n nfin=110 aseo=1.3068e-13 adeo=1.3068e-13 pseo=6.028e-06 pdeo=6.028e-06 $ coupling inverter
Nm4bn outn b3 vss_ring vss nmos_rvt l=40n nfin=160 aseo=1.9008e-13 adeo=1.9008e-13 pseo=8.728e-06 pdeo=8.728e-06 $ main inverter
Nm4bp outn b3 vdd_ring vdd pmos_rvt l=40n nfin=160 aseo=1.9008e-13 adeo=1.9008e-13 pseo=8.728e-06 pdeo=8.728e-06 $ main inverter
Nx4bn outn outp vss_ring vss nmos_rvt l=40n nfin=110 aseo=1.3068e-13 adeo=1.3068e-13 pseo=6.028e-06 pdeo=6.028e-06 $ coupling inverter
Nx4bp outn outp vdd_ring vdd pmos_rvt l=40n nfin=110 aseo=1.3068e-13 adeo=1.3068e-13 pseo=6.028e-06 pdeo=6.028e-06 $ coupling inverter

* hold stage 1 apart while en is low
* With the rails off the ring is still fed through stage 1's cross-coupled
* pair (a1 to vdd_ring, b1 to vss_ring), and the ring's odd inversion makes
* stage 1 fight the hold devices on those rails. The held current therefore
* flows through four devices in series and changes little with the hold size.
Nhoap a1 en_d vdd vdd pmos_rvt l=20n nfin=240 aseo=2.8512e-13 adeo=2.8512e-13 pseo=1.3048e-05 pdeo=1.3048e-05 $ 240 fins hold a1 and b1 apart by over 80% of the supply; half the size saves only a quarter of the held current and raises f by 0.3 to 0.4%
Nhobn b1 en_b vss vss nmos_rvt l=20n nfin=240 aseo=2.8512e-13 adeo=2.8512e-13 pseo=1.3048e-05 pdeo=1.3048e-05 $ drain like Nhoap's, which keeps a1 and b1 balanced

* band lines
* Two inversions per bit, so that a high band bit turns its switches on. The
* drivers are weak on purpose. A line that rises in a few ps discharges the
* pumped plates of its capacitors at once, which kicks the ring and stalls
* ngspice at long steps.
Nbi0n band_b0 band0 vss vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07 $ gate load only
Nbi0p band_b0 band0 vdd vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07 $ as above
Nbl0n band_line0 band_b0 vss vss nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07 $ 1/64 of its 160 switch fins, rounded
Nbl0p band_line0 band_b0 vdd vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07 $ as above
Nbi1n band_b1 band1 vss vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07 $ gate load only
Nbi1p band_b1 band1 vdd vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07 $ as above
Nbl1n band_line1 band_b1 vss vss nmos_rvt l=20n nfin=5 aseo=5.94e-15 adeo=5.94e-15 pseo=3.58e-07 pdeo=3.58e-07 $ 1/64 of its 320 switch fins, rounded
Nbl1p band_line1 band_b1 vdd vdd pmos_rvt l=20n nfin=5 aseo=5.94e-15 adeo=5.94e-15 pseo=3.58e-07 pdeo=3.58e-07 $ as above
Nbi2n band_b2 band2 vss vss nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07 $ a sixth of the line driver, rounded
Nbi2p band_b2 band2 vdd vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07 $ as above
Nbl2n band_line2 band_b2 vss vss nmos_rvt l=20n nfin=10 aseo=1.188e-14 adeo=1.188e-14 pseo=6.28e-07 pdeo=6.28e-07 $ 1/64 of its 640 switch fins, rounded
Nbl2p band_line2 band_b2 vdd vdd pmos_rvt l=20n nfin=10 aseo=1.188e-14 adeo=1.188e-14 pseo=6.28e-07 pdeo=6.28e-07 $ as above
Nbi3n band_b3 band3 vss vss nmos_rvt l=20n nfin=3 aseo=3.564e-15 adeo=3.564e-15 pseo=2.5e-07 pdeo=2.5e-07 $ a sixth of the line driver, rounded
Nbi3p band_b3 band3 vdd vdd pmos_rvt l=20n nfin=3 aseo=3.564e-15 adeo=3.564e-15 pseo=2.5e-07 pdeo=2.5e-07 $ as above
Nbl3n band_line3 band_b3 vss vss nmos_rvt l=20n nfin=20 aseo=2.376e-14 adeo=2.376e-14 pseo=1.168e-06 pdeo=1.168e-06 $ 1/64 of its 1280 switch fins, rounded
Nbl3p band_line3 band_b3 vdd vdd pmos_rvt l=20n nfin=20 aseo=2.376e-14 adeo=2.376e-14 pseo=1.168e-06 pdeo=1.168e-06 $ as above
Nbi4n band_b4 band4 vss vss nmos_rvt l=20n nfin=7 aseo=8.316e-15 adeo=8.316e-15 pseo=4.66e-07 pdeo=4.66e-07 $ a sixth of the line driver, rounded
Nbi4p band_b4 band4 vdd vdd pmos_rvt l=20n nfin=7 aseo=8.316e-15 adeo=8.316e-15 pseo=4.66e-07 pdeo=4.66e-07 $ as above
Nbl4n band_line4 band_b4 vss vss nmos_rvt l=20n nfin=40 aseo=4.752e-14 adeo=4.752e-14 pseo=2.248e-06 pdeo=2.248e-06 $ 1/64 of its 2560 switch fins, rounded
Nbl4p band_line4 band_b4 vdd vdd pmos_rvt l=20n nfin=40 aseo=4.752e-14 adeo=4.752e-14 pseo=2.248e-06 pdeo=2.248e-06 $ as above
Nbi5n band_b5 band5 vss vss nmos_rvt l=20n nfin=13 aseo=1.5444e-14 adeo=1.5444e-14 pseo=7.9e-07 pdeo=7.9e-07 $ a sixth of the line driver, rounded
Nbi5p band_b5 band5 vdd vdd pmos_rvt l=20n nfin=13 aseo=1.5444e-14 adeo=1.5444e-14 pseo=7.9e-07 pdeo=7.9e-07 $ as above
Nbl5n band_line5 band_b5 vss vss nmos_rvt l=20n nfin=80 aseo=9.504e-14 adeo=9.504e-14 pseo=4.408e-06 pdeo=4.408e-06 $ 1/64 of its 5120 switch fins, rounded
Nbl5p band_line5 band_b5 vdd vdd pmos_rvt l=20n nfin=80 aseo=9.504e-14 adeo=9.504e-14 pseo=4.408e-06 pdeo=4.408e-06 $ as above
Nbi6n band_b6 band6 vss vss nmos_rvt l=20n nfin=27 aseo=3.2076e-14 adeo=3.2076e-14 pseo=1.546e-06 pdeo=1.546e-06 $ a sixth of the line driver, rounded
Nbi6p band_b6 band6 vdd vdd pmos_rvt l=20n nfin=27 aseo=3.2076e-14 adeo=3.2076e-14 pseo=1.546e-06 pdeo=1.546e-06 $ as above
Nbl6n band_line6 band_b6 vss vss nmos_rvt l=20n nfin=160 aseo=1.9008e-13 adeo=1.9008e-13 pseo=8.728e-06 pdeo=8.728e-06 $ 1/64 of its 10240 switch fins, rounded
Nbl6p band_line6 band_b6 vdd vdd pmos_rvt l=20n nfin=160 aseo=1.9008e-13 adeo=1.9008e-13 pseo=8.728e-06 pdeo=8.728e-06 $ as above

* band capacitors, on every ring node
* Units of 3.1 fF with 20 switch fins each. An off switch leaves its drain and
* wire load in series with the capacitor, which takes a larger share off the
* small bits, so bits 0 to 4 are drawn above their binary weight (C^2/(C + Cp)
* per bit). The trims sit halfway between single and doubled wire loads.
Cb0_a1 a1 sw0_a1 {3.259f*cscale}
Nsw0_a1 sw0_a1 band_line0 vss vss nmos_rvt l=20n nfin=20 aseo=2.376e-14 adeo=2.376e-14 pseo=1.168e-06 pdeo=1.168e-06 $ 20 fins a unit keep the switch RC well inside a ring edge
Cb1_a1 a1 sw1_a1 {6.363f*cscale}
Nsw1_a1 sw1_a1 band_line1 vss vss nmos_rvt l=20n nfin=40 aseo=4.752e-14 adeo=4.752e-14 pseo=2.248e-06 pdeo=2.248e-06 $ scaled with its capacitor
Cb2_a1 a1 sw2_a1 {12.51f*cscale}
Nsw2_a1 sw2_a1 band_line2 vss vss nmos_rvt l=20n nfin=80 aseo=9.504e-14 adeo=9.504e-14 pseo=4.408e-06 pdeo=4.408e-06 $ scaled with its capacitor
Cb3_a1 a1 sw3_a1 {24.73f*cscale}
Nsw3_a1 sw3_a1 band_line3 vss vss nmos_rvt l=20n nfin=160 aseo=1.9008e-13 adeo=1.9008e-13 pseo=8.728e-06 pdeo=8.728e-06 $ scaled with its capacitor
Cb4_a1 a1 sw4_a1 {49.24f*cscale}
Nsw4_a1 sw4_a1 band_line4 vss vss nmos_rvt l=20n nfin=320 aseo=3.8016e-13 adeo=3.8016e-13 pseo=1.7368e-05 pdeo=1.7368e-05 $ scaled with its capacitor
Cb5_a1 a1 sw5_a1 {98.25f*cscale}
Nsw5_a1 sw5_a1 band_line5 vss vss nmos_rvt l=20n nfin=640 aseo=7.6032e-13 adeo=7.6032e-13 pseo=3.4648e-05 pdeo=3.4648e-05 $ scaled with its capacitor
Cb6_a1 a1 sw6_a1 {196.4f*cscale}
Nsw6_a1 sw6_a1 band_line6 vss vss nmos_rvt l=20n nfin=1280 aseo=1.52064e-12 adeo=1.52064e-12 pseo=6.9208e-05 pdeo=6.9208e-05 $ scaled with its capacitor
Cb0_b1 b1 sw0_b1 {3.259f*cscale}
Nsw0_b1 sw0_b1 band_line0 vss vss nmos_rvt l=20n nfin=20 aseo=2.376e-14 adeo=2.376e-14 pseo=1.168e-06 pdeo=1.168e-06 $ scaled with its capacitor
Cb1_b1 b1 sw1_b1 {6.363f*cscale}
Nsw1_b1 sw1_b1 band_line1 vss vss nmos_rvt l=20n nfin=40 aseo=4.752e-14 adeo=4.752e-14 pseo=2.248e-06 pdeo=2.248e-06 $ scaled with its capacitor
Cb2_b1 b1 sw2_b1 {12.51f*cscale}
Nsw2_b1 sw2_b1 band_line2 vss vss nmos_rvt l=20n nfin=80 aseo=9.504e-14 adeo=9.504e-14 pseo=4.408e-06 pdeo=4.408e-06 $ scaled with its capacitor
Cb3_b1 b1 sw3_b1 {24.73f*cscale}
Nsw3_b1 sw3_b1 band_line3 vss vss nmos_rvt l=20n nfin=160 aseo=1.9008e-13 adeo=1.9008e-13 pseo=8.728e-06 pdeo=8.728e-06 $ scaled with its capacitor
Cb4_b1 b1 sw4_b1 {49.24f*cscale}
Nsw4_b1 sw4_b1 band_line4 vss vss nmos_rvt l=20n nfin=320 aseo=3.8016e-13 adeo=3.8016e-13 pseo=1.7368e-05 pdeo=1.7368e-05 $ scaled with its capacitor
Cb5_b1 b1 sw5_b1 {98.25f*cscale}
Nsw5_b1 sw5_b1 band_line5 vss vss nmos_rvt l=20n nfin=640 aseo=7.6032e-13 adeo=7.6032e-13 pseo=3.4648e-05 pdeo=3.4648e-05 $ scaled with its capacitor
Cb6_b1 b1 sw6_b1 {196.4f*cscale}
Nsw6_b1 sw6_b1 band_line6 vss vss nmos_rvt l=20n nfin=1280 aseo=1.52064e-12 adeo=1.52064e-12 pseo=6.9208e-05 pdeo=6.9208e-05 $ scaled with its capacitor
Cb0_a2 a2 sw0_a2 {3.259f*cscale}
Nsw0_a2 sw0_a2 band_line0 vss vss nmos_rvt l=20n nfin=20 aseo=2.376e-14 adeo=2.376e-14 pseo=1.168e-06 pdeo=1.168e-06 $ scaled with its capacitor
Cb1_a2 a2 sw1_a2 {6.363f*cscale}
Nsw1_a2 sw1_a2 band_line1 vss vss nmos_rvt l=20n nfin=40 aseo=4.752e-14 adeo=4.752e-14 pseo=2.248e-06 pdeo=2.248e-06 $ scaled with its capacitor
Cb2_a2 a2 sw2_a2 {12.51f*cscale}
Nsw2_a2 sw2_a2 band_line2 vss vss nmos_rvt l=20n nfin=80 aseo=9.504e-14 adeo=9.504e-14 pseo=4.408e-06 pdeo=4.408e-06 $ scaled with its capacitor
Cb3_a2 a2 sw3_a2 {24.73f*cscale}
Nsw3_a2 sw3_a2 band_line3 vss vss nmos_rvt l=20n nfin=160 aseo=1.9008e-13 adeo=1.9008e-13 pseo=8.728e-06 pdeo=8.728e-06 $ scaled with its capacitor
Cb4_a2 a2 sw4_a2 {49.24f*cscale}
Nsw4_a2 sw4_a2 band_line4 vss vss nmos_rvt l=20n nfin=320 aseo=3.8016e-13 adeo=3.8016e-13 pseo=1.7368e-05 pdeo=1.7368e-05 $ scaled with its capacitor
Cb5_a2 a2 sw5_a2 {98.25f*cscale}
Nsw5_a2 sw5_a2 band_line5 vss vss nmos_rvt l=20n nfin=640 aseo=7.6032e-13 adeo=7.6032e-13 pseo=3.4648e-05 pdeo=3.4648e-05 $ scaled with its capacitor
Cb6_a2 a2 sw6_a2 {196.4f*cscale}
Nsw6_a2 sw6_a2 band_line6 vss vss nmos_rvt l=20n nfin=1280 aseo=1.52064e-12 adeo=1.52064e-12 pseo=6.9208e-05 pdeo=6.9208e-05 $ scaled with its capacitor
Cb0_b2 b2 sw0_b2 {3.259f*cscale}
Nsw0_b2 sw0_b2 band_line0 vss vss nmos_rvt l=20n nfin=20 aseo=2.376e-14 adeo=2.376e-14 pseo=1.168e-06 pdeo=1.168e-06 $ scaled with its capacitor
Cb1_b2 b2 sw1_b2 {6.363f*cscale}
Nsw1_b2 sw1_b2 band_line1 vss vss nmos_rvt l=20n nfin=40 aseo=4.752e-14 adeo=4.752e-14 pseo=2.248e-06 pdeo=2.248e-06 $ scaled with its capacitor
Cb2_b2 b2 sw2_b2 {12.51f*cscale}
Nsw2_b2 sw2_b2 band_line2 vss vss nmos_rvt l=20n nfin=80 aseo=9.504e-14 adeo=9.504e-14 pseo=4.408e-06 pdeo=4.408e-06 $ scaled with its capacitor
Cb3_b2 b2 sw3_b2 {24.73f*cscale}
Nsw3_b2 sw3_b2 band_line3 vss vss nmos_rvt l=20n nfin=160 aseo=1.9008e-13 adeo=1.9008e-13 pseo=8.728e-06 pdeo=8.728e-06 $ scaled with its capacitor
Cb4_b2 b2 sw4_b2 {49.24f*cscale}
Nsw4_b2 sw4_b2 band_line4 vss vss nmos_rvt l=20n nfin=320 aseo=3.8016e-13 adeo=3.8016e-13 pseo=1.7368e-05 pdeo=1.7368e-05 $ scaled with its capacitor
Cb5_b2 b2 sw5_b2 {98.25f*cscale}
Nsw5_b2 sw5_b2 band_line5 vss vss nmos_rvt l=20n nfin=640 aseo=7.6032e-13 adeo=7.6032e-13 pseo=3.4648e-05 pdeo=3.4648e-05 $ scaled with its capacitor
Cb6_b2 b2 sw6_b2 {196.4f*cscale}
Nsw6_b2 sw6_b2 band_line6 vss vss nmos_rvt l=20n nfin=1280 aseo=1.52064e-12 adeo=1.52064e-12 pseo=6.9208e-05 pdeo=6.9208e-05 $ scaled with its capacitor
Cb0_a3 a3 sw0_a3 {3.259f*cscale}
Nsw0_a3 sw0_a3 band_line0 vss vss nmos_rvt l=20n nfin=20 aseo=2.376e-14 adeo=2.376e-14 pseo=1.168e-06 pdeo=1.168e-06 $ scaled with its capacitor
Cb1_a3 a3 sw1_a3 {6.363f*cscale}
Nsw1_a3 sw1_a3 band_line1 vss vss nmos_rvt l=20n nfin=40 aseo=4.752e-14 adeo=4.752e-14 pseo=2.248e-06 pdeo=2.248e-06 $ scaled with its capacitor
Cb2_a3 a3 sw2_a3 {12.51f*cscale}
Nsw2_a3 sw2_a3 band_line2 vss vss nmos_rvt l=20n nfin=80 aseo=9.504e-14 adeo=9.504e-14 pseo=4.408e-06 pdeo=4.408e-06 $ scaled with its capacitor
Cb3_a3 a3 sw3_a3 {24.73f*cscale}
Nsw3_a3 sw3_a3 band_line3 vss vss nmos_rvt l=20n nfin=160 aseo=1.9008e-13 adeo=1.9008e-13 pseo=8.728e-06 pdeo=8.728e-06 $ scaled with its capacitor
Cb4_a3 a3 sw4_a3 {49.24f*cscale}
Nsw4_a3 sw4_a3 band_line4 vss vss nmos_rvt l=20n nfin=320 aseo=3.8016e-13 adeo=3.8016e-13 pseo=1.7368e-05 pdeo=1.7368e-05 $ scaled with its capacitor
Cb5_a3 a3 sw5_a3 {98.25f*cscale}
Nsw5_a3 sw5_a3 band_line5 vss vss nmos_rvt l=20n nfin=640 aseo=7.6032e-13 adeo=7.6032e-13 pseo=3.4648e-05 pdeo=3.4648e-05 $ scaled with its capacitor
Cb6_a3 a3 sw6_a3 {196.4f*cscale}
Nsw6_a3 sw6_a3 band_line6 vss vss nmos_rvt l=20n nfin=1280 aseo=1.52064e-12 adeo=1.52064e-12 pseo=6.9208e-05 pdeo=6.9208e-05 $ scaled with its capacitor
Cb0_b3 b3 sw0_b3 {3.259f*cscale}
Nsw0_b3 sw0_b3 band_line0 vss vss nmos_rvt l=20n nfin=20 aseo=2.376e-14 adeo=2.376e-14 pseo=1.168e-06 pdeo=1.168e-06 $ scaled with its capacitor
Cb1_b3 b3 sw1_b3 {6.363f*cscale}
Nsw1_b3 sw1_b3 band_line1 vss vss nmos_rvt l=20n nfin=40 aseo=4.752e-14 adeo=4.752e-14 pseo=2.248e-06 pdeo=2.248e-06 $ scaled with its capacitor
Cb2_b3 b3 sw2_b3 {12.51f*cscale}
Nsw2_b3 sw2_b3 band_line2 vss vss nmos_rvt l=20n nfin=80 aseo=9.504e-14 adeo=9.504e-14 pseo=4.408e-06 pdeo=4.408e-06 $ scaled with its capacitor
Cb3_b3 b3 sw3_b3 {24.73f*cscale}
Nsw3_b3 sw3_b3 band_line3 vss vss nmos_rvt l=20n nfin=160 aseo=1.9008e-13 adeo=1.9008e-13 pseo=8.728e-06 pdeo=8.728e-06 $ scaled with its capacitor
Cb4_b3 b3 sw4_b3 {49.24f*cscale}
Nsw4_b3 sw4_b3 band_line4 vss vss nmos_rvt l=20n nfin=320 aseo=3.8016e-13 adeo=3.8016e-13 pseo=1.7368e-05 pdeo=1.7368e-05 $ scaled with its capacitor
Cb5_b3 b3 sw5_b3 {98.25f*cscale}
Nsw5_b3 sw5_b3 band_line5 vss vss nmos_rvt l=20n nfin=640 aseo=7.6032e-13 adeo=7.6032e-13 pseo=3.4648e-05 pdeo=3.4648e-05 $ scaled with its capacitor
Cb6_b3 b3 sw6_b3 {196.4f*cscale}
Nsw6_b3 sw6_b3 band_line6 vss vss nmos_rvt l=20n nfin=1280 aseo=1.52064e-12 adeo=1.52064e-12 pseo=6.9208e-05 pdeo=6.9208e-05 $ scaled with its capacitor
Cb0_outp outp sw0_outp {3.259f*cscale}
Nsw0_outp sw0_outp band_line0 vss vss nmos_rvt l=20n nfin=20 aseo=2.376e-14 adeo=2.376e-14 pseo=1.168e-06 pdeo=1.168e-06 $ scaled with its capacitor
Cb1_outp outp sw1_outp {6.363f*cscale}
Nsw1_outp sw1_outp band_line1 vss vss nmos_rvt l=20n nfin=40 aseo=4.752e-14 adeo=4.752e-14 pseo=2.248e-06 pdeo=2.248e-06 $ scaled with its capacitor
Cb2_outp outp sw2_outp {12.51f*cscale}
Nsw2_outp sw2_outp band_line2 vss vss nmos_rvt l=20n nfin=80 aseo=9.504e-14 adeo=9.504e-14 pseo=4.408e-06 pdeo=4.408e-06 $ scaled with its capacitor
Cb3_outp outp sw3_outp {24.73f*cscale}
Nsw3_outp sw3_outp band_line3 vss vss nmos_rvt l=20n nfin=160 aseo=1.9008e-13 adeo=1.9008e-13 pseo=8.728e-06 pdeo=8.728e-06 $ scaled with its capacitor
Cb4_outp outp sw4_outp {49.24f*cscale}
Nsw4_outp sw4_outp band_line4 vss vss nmos_rvt l=20n nfin=320 aseo=3.8016e-13 adeo=3.8016e-13 pseo=1.7368e-05 pdeo=1.7368e-05 $ scaled with its capacitor
Cb5_outp outp sw5_outp {98.25f*cscale}
Nsw5_outp sw5_outp band_line5 vss vss nmos_rvt l=20n nfin=640 aseo=7.6032e-13 adeo=7.6032e-13 pseo=3.4648e-05 pdeo=3.4648e-05 $ scaled with its capacitor
Cb6_outp outp sw6_outp {196.4f*cscale}
Nsw6_outp sw6_outp band_line6 vss vss nmos_rvt l=20n nfin=1280 aseo=1.52064e-12 adeo=1.52064e-12 pseo=6.9208e-05 pdeo=6.9208e-05 $ scaled with its capacitor
Cb0_outn outn sw0_outn {3.259f*cscale}
Nsw0_outn sw0_outn band_line0 vss vss nmos_rvt l=20n nfin=20 aseo=2.376e-14 adeo=2.376e-14 pseo=1.168e-06 pdeo=1.168e-06 $ scaled with its capacitor
Cb1_outn outn sw1_outn {6.363f*cscale}
Nsw1_outn sw1_outn band_line1 vss vss nmos_rvt l=20n nfin=40 aseo=4.752e-14 adeo=4.752e-14 pseo=2.248e-06 pdeo=2.248e-06 $ scaled with its capacitor
Cb2_outn outn sw2_outn {12.51f*cscale}
Nsw2_outn sw2_outn band_line2 vss vss nmos_rvt l=20n nfin=80 aseo=9.504e-14 adeo=9.504e-14 pseo=4.408e-06 pdeo=4.408e-06 $ scaled with its capacitor
Cb3_outn outn sw3_outn {24.73f*cscale}
Nsw3_outn sw3_outn band_line3 vss vss nmos_rvt l=20n nfin=160 aseo=1.9008e-13 adeo=1.9008e-13 pseo=8.728e-06 pdeo=8.728e-06 $ scaled with its capacitor
Cb4_outn outn sw4_outn {49.24f*cscale}
Nsw4_outn sw4_outn band_line4 vss vss nmos_rvt l=20n nfin=320 aseo=3.8016e-13 adeo=3.8016e-13 pseo=1.7368e-05 pdeo=1.7368e-05 $ scaled with its capacitor
Cb5_outn outn sw5_outn {98.25f*cscale}
Nsw5_outn sw5_outn band_line5 vss vss nmos_rvt l=20n nfin=640 aseo=7.6032e-13 adeo=7.6032e-13 pseo=3.4648e-05 pdeo=3.4648e-05 $ scaled with its capacitor
Cb6_outn outn sw6_outn {196.4f*cscale}
Nsw6_outn sw6_outn band_line6 vss vss nmos_rvt l=20n nfin=1280 aseo=1.52064e-12 adeo=1.52064e-12 pseo=6.9208e-05 pdeo=6.9208e-05 $ scaled with its capacitor

* fine lines
* The loads pump charge into their line at twice the ring frequency. Every
* driver is a fifth of its load, so that the lines droop alike and the bits keep
* their weights.
Nfl0n fine_line0 fine0 vss vss nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07 $ a fifth of its 9 load fins, rounded
Nfl0p fine_line0 fine0 vdd vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07 $ as above
Nfl1n fine_line1 fine1 vss vss nmos_rvt l=20n nfin=4 aseo=4.752e-15 adeo=4.752e-15 pseo=3.04e-07 pdeo=3.04e-07 $ a fifth of its 18 load fins, rounded
Nfl1p fine_line1 fine1 vdd vdd pmos_rvt l=20n nfin=4 aseo=4.752e-15 adeo=4.752e-15 pseo=3.04e-07 pdeo=3.04e-07 $ as above
Nfl2n fine_line2 fine2 vss vss nmos_rvt l=20n nfin=7 aseo=8.316e-15 adeo=8.316e-15 pseo=4.66e-07 pdeo=4.66e-07 $ a fifth of its 36 load fins, rounded
Nfl2p fine_line2 fine2 vdd vdd pmos_rvt l=20n nfin=7 aseo=8.316e-15 adeo=8.316e-15 pseo=4.66e-07 pdeo=4.66e-07 $ as above
Nfl3n fine_line3 fine3 vss vss nmos_rvt l=20n nfin=14 aseo=1.6632e-14 adeo=1.6632e-14 pseo=8.44e-07 pdeo=8.44e-07 $ a fifth of its 72 load fins, rounded
Nfl3p fine_line3 fine3 vdd vdd pmos_rvt l=20n nfin=14 aseo=1.6632e-14 adeo=1.6632e-14 pseo=8.44e-07 pdeo=8.44e-07 $ as above
Nfl4n fine_line4 fine4 vss vss nmos_rvt l=20n nfin=29 aseo=3.4452e-14 adeo=3.4452e-14 pseo=1.654e-06 pdeo=1.654e-06 $ a fifth of its 144 load fins, rounded
Nfl4p fine_line4 fine4 vdd vdd pmos_rvt l=20n nfin=29 aseo=3.4452e-14 adeo=3.4452e-14 pseo=1.654e-06 pdeo=1.654e-06 $ as above
Nfl5n fine_line5 fine5 vss vss nmos_rvt l=20n nfin=58 aseo=6.8904e-14 adeo=6.8904e-14 pseo=3.22e-06 pdeo=3.22e-06 $ a fifth of its 288 load fins, rounded
Nfl5p fine_line5 fine5 vdd vdd pmos_rvt l=20n nfin=58 aseo=6.8904e-14 adeo=6.8904e-14 pseo=3.22e-06 pdeo=3.22e-06 $ as above
Nfl6n fine_line6 fine6 vss vss nmos_rvt l=20n nfin=115 aseo=1.3662e-13 adeo=1.3662e-13 pseo=6.298e-06 pdeo=6.298e-06 $ a fifth of its 574 load fins, rounded
Nfl6p fine_line6 fine6 vdd vdd pmos_rvt l=20n nfin=115 aseo=1.3662e-13 adeo=1.3662e-13 pseo=6.298e-06 pdeo=6.298e-06 $ as above
Nfl7n fine_line7 fine7 vss vss nmos_rvt l=20n nfin=230 aseo=2.7324e-13 adeo=2.7324e-13 pseo=1.2508e-05 pdeo=1.2508e-05 $ a fifth of its 1148 load fins, rounded
Nfl7p fine_line7 fine7 vdd vdd pmos_rvt l=20n nfin=230 aseo=2.7324e-13 adeo=2.7324e-13 pseo=1.2508e-05 pdeo=1.2508e-05 $ as above

* fine loads, gate on the ring and channel on the line
* A high fine bit grounds the line and turns its pmos off, which raises the
* frequency. Every bit sits on stage 2 or 3, whose nodes have like loads, so
* the bit weights hold at every corner.
Nfn0_a2 fine_line0 a2 fine_line0 vdd pmos_rvt l=20n nfin=4 aseo=4.752e-15 adeo=4.752e-15 pseo=3.04e-07 pdeo=3.04e-07 $ 9 fins an LSB give about 0.03% of f in band 0
Nfn0_b2 fine_line0 b2 fine_line0 vdd pmos_rvt l=20n nfin=5 aseo=5.94e-15 adeo=5.94e-15 pseo=3.58e-07 pdeo=3.58e-07 $ 9 fins an LSB give about 0.03% of f in band 0
Nfn1_a3 fine_line1 a3 fine_line1 vdd pmos_rvt l=20n nfin=9 aseo=1.0692e-14 adeo=1.0692e-14 pseo=5.74e-07 pdeo=5.74e-07 $ bit 1, half on each side
Nfn1_b3 fine_line1 b3 fine_line1 vdd pmos_rvt l=20n nfin=9 aseo=1.0692e-14 adeo=1.0692e-14 pseo=5.74e-07 pdeo=5.74e-07 $ bit 1, half on each side
Nfn2_a2 fine_line2 a2 fine_line2 vdd pmos_rvt l=20n nfin=18 aseo=2.1384e-14 adeo=2.1384e-14 pseo=1.06e-06 pdeo=1.06e-06 $ bit 2, half on each side
Nfn2_b2 fine_line2 b2 fine_line2 vdd pmos_rvt l=20n nfin=18 aseo=2.1384e-14 adeo=2.1384e-14 pseo=1.06e-06 pdeo=1.06e-06 $ bit 2, half on each side
Nfn3_a3 fine_line3 a3 fine_line3 vdd pmos_rvt l=20n nfin=36 aseo=4.2768e-14 adeo=4.2768e-14 pseo=2.032e-06 pdeo=2.032e-06 $ bit 3, half on each side
Nfn3_b3 fine_line3 b3 fine_line3 vdd pmos_rvt l=20n nfin=36 aseo=4.2768e-14 adeo=4.2768e-14 pseo=2.032e-06 pdeo=2.032e-06 $ bit 3, half on each side
Nfn4_a3 fine_line4 a3 fine_line4 vdd pmos_rvt l=20n nfin=72 aseo=8.5536e-14 adeo=8.5536e-14 pseo=3.976e-06 pdeo=3.976e-06 $ bit 4, half on each side
Nfn4_b3 fine_line4 b3 fine_line4 vdd pmos_rvt l=20n nfin=72 aseo=8.5536e-14 adeo=8.5536e-14 pseo=3.976e-06 pdeo=3.976e-06 $ bit 4, half on each side
Nfn5_a3 fine_line5 a3 fine_line5 vdd pmos_rvt l=20n nfin=144 aseo=1.71072e-13 adeo=1.71072e-13 pseo=7.864e-06 pdeo=7.864e-06 $ bit 5, half on each side
Nfn5_b3 fine_line5 b3 fine_line5 vdd pmos_rvt l=20n nfin=144 aseo=1.71072e-13 adeo=1.71072e-13 pseo=7.864e-06 pdeo=7.864e-06 $ bit 5, half on each side
Nfn6_a3 fine_line6 a3 fine_line6 vdd pmos_rvt l=20n nfin=287 aseo=3.40956e-13 adeo=3.40956e-13 pseo=1.5586e-05 pdeo=1.5586e-05 $ 574 fins, 2 under 64 LSB to even the 63 to 64 step
Nfn6_b3 fine_line6 b3 fine_line6 vdd pmos_rvt l=20n nfin=287 aseo=3.40956e-13 adeo=3.40956e-13 pseo=1.5586e-05 pdeo=1.5586e-05 $ 574 fins, 2 under 64 LSB to even the 63 to 64 step
Nfn7_a2 fine_line7 a2 fine_line7 vdd pmos_rvt l=20n nfin=574 aseo=6.81912e-13 adeo=6.81912e-13 pseo=3.1084e-05 pdeo=3.1084e-05 $ 1148 fins, 4 under 128 LSB to even the 127 to 128 step
Nfn7_b2 fine_line7 b2 fine_line7 vdd pmos_rvt l=20n nfin=574 aseo=6.81912e-13 adeo=6.81912e-13 pseo=3.1084e-05 pdeo=3.1084e-05 $ 1148 fins, 4 under 128 LSB to even the 127 to 128 step

* wire loads
Cwen_x en_x vss {0.15f*wire*cscale}
Cwen_d en_d vss {0.15f*wire*cscale}
Cwen_b en_b vss {0.15f*wire*cscale}
Cwvdd_ring vdd_ring vss {0.15f*wire*cscale}
Cwvss_ring vss_ring vss {0.15f*wire*cscale}
Cwa1 a1 vss {0.15f*wire*cscale}
Cwb1 b1 vss {0.15f*wire*cscale}
Cwa2 a2 vss {0.15f*wire*cscale}
Cwb2 b2 vss {0.15f*wire*cscale}
Cwa3 a3 vss {0.15f*wire*cscale}
Cwb3 b3 vss {0.15f*wire*cscale}
Cwband_b0 band_b0 vss {0.15f*wire*cscale}
Cwband_b1 band_b1 vss {0.15f*wire*cscale}
Cwband_b2 band_b2 vss {0.15f*wire*cscale}
Cwband_b3 band_b3 vss {0.15f*wire*cscale}
Cwband_b4 band_b4 vss {0.15f*wire*cscale}
Cwband_b5 band_b5 vss {0.15f*wire*cscale}
Cwband_b6 band_b6 vss {0.15f*wire*cscale}
Cwband_line0 band_line0 vss {0.15f*wire*cscale}
Cwband_line1 band_line1 vss {0.15f*wire*cscale}
Cwband_line2 band_line2 vss {0.15f*wire*cscale}
Cwband_line3 band_line3 vss {0.15f*wire*cscale}
Cwband_line4 band_line4 vss {0.15f*wire*cscale}
Cwband_line5 band_line5 vss {0.15f*wire*cscale}
Cwband_line6 band_line6 vss {0.15f*wire*cscale}
Cwsw0_a1 sw0_a1 vss {0.15f*wire*cscale}
Cwsw1_a1 sw1_a1 vss {0.15f*wire*cscale}
Cwsw2_a1 sw2_a1 vss {0.15f*wire*cscale}
Cwsw3_a1 sw3_a1 vss {0.15f*wire*cscale}
Cwsw4_a1 sw4_a1 vss {0.15f*wire*cscale}
Cwsw5_a1 sw5_a1 vss {0.15f*wire*cscale}
Cwsw6_a1 sw6_a1 vss {0.15f*wire*cscale}
Cwsw0_b1 sw0_b1 vss {0.15f*wire*cscale}
Cwsw1_b1 sw1_b1 vss {0.15f*wire*cscale}
Cwsw2_b1 sw2_b1 vss {0.15f*wire*cscale}
Cwsw3_b1 sw3_b1 vss {0.15f*wire*cscale}
Cwsw4_b1 sw4_b1 vss {0.15f*wire*cscale}
Cwsw5_b1 sw5_b1 vss {0.15f*wire*cscale}
Cwsw6_b1 sw6_b1 vss {0.15f*wire*cscale}
Cwsw0_a2 sw0_a2 vss {0.15f*wire*cscale}
Cwsw1_a2 sw1_a2 vss {0.15f*wire*cscale}
Cwsw2_a2 sw2_a2 vss {0.15f*wire*cscale}
Cwsw3_a2 sw3_a2 vss {0.15f*wire*cscale}
Cwsw4_a2 sw4_a2 vss {0.15f*wire*cscale}
Cwsw5_a2 sw5_a2 vss {0.15f*wire*cscale}
Cwsw6_a2 sw6_a2 vss {0.15f*wire*cscale}
Cwsw0_b2 sw0_b2 vss {0.15f*wire*cscale}
Cwsw1_b2 sw1_b2 vss {0.15f*wire*cscale}
Cwsw2_b2 sw2_b2 vss {0.15f*wire*cscale}
Cwsw3_b2 sw3_b2 vss {0.15f*wire*cscale}
Cwsw4_b2 sw4_b2 vss {0.15f*wire*cscale}
Cwsw5_b2 sw5_b2 vss {0.15f*wire*cscale}
Cwsw6_b2 sw6_b2 vss {0.15f*wire*cscale}
Cwsw0_a3 sw0_a3 vss {0.15f*wire*cscale}
Cwsw1_a3 sw1_a3 vss {0.15f*wire*cscale}
Cwsw2_a3 sw2_a3 vss {0.15f*wire*cscale}
Cwsw3_a3 sw3_a3 vss {0.15f*wire*cscale}
Cwsw4_a3 sw4_a3 vss {0.15f*wire*cscale}
Cwsw5_a3 sw5_a3 vss {0.15f*wire*cscale}
Cwsw6_a3 sw6_a3 vss {0.15f*wire*cscale}
Cwsw0_b3 sw0_b3 vss {0.15f*wire*cscale}
Cwsw1_b3 sw1_b3 vss {0.15f*wire*cscale}
Cwsw2_b3 sw2_b3 vss {0.15f*wire*cscale}
Cwsw3_b3 sw3_b3 vss {0.15f*wire*cscale}
Cwsw4_b3 sw4_b3 vss {0.15f*wire*cscale}
Cwsw5_b3 sw5_b3 vss {0.15f*wire*cscale}
Cwsw6_b3 sw6_b3 vss {0.15f*wire*cscale}
Cwsw0_outp sw0_outp vss {0.15f*wire*cscale}
Cwsw1_outp sw1_outp vss {0.15f*wire*cscale}
Cwsw2_outp sw2_outp vss {0.15f*wire*cscale}
Cwsw3_outp sw3_outp vss {0.15f*wire*cscale}
Cwsw4_outp sw4_outp vss {0.15f*wire*cscale}
Cwsw5_outp sw5_outp vss {0.15f*wire*cscale}
Cwsw6_outp sw6_outp vss {0.15f*wire*cscale}
Cwsw0_outn sw0_outn vss {0.15f*wire*cscale}
Cwsw1_outn sw1_outn vss {0.15f*wire*cscale}
Cwsw2_outn sw2_outn vss {0.15f*wire*cscale}
Cwsw3_outn sw3_outn vss {0.15f*wire*cscale}
Cwsw4_outn sw4_outn vss {0.15f*wire*cscale}
Cwsw5_outn sw5_outn vss {0.15f*wire*cscale}
Cwsw6_outn sw6_outn vss {0.15f*wire*cscale}
Cwfine_line0 fine_line0 vss {0.15f*wire*cscale}
Cwfine_line1 fine_line1 vss {0.15f*wire*cscale}
Cwfine_line2 fine_line2 vss {0.15f*wire*cscale}
Cwfine_line3 fine_line3 vss {0.15f*wire*cscale}
Cwfine_line4 fine_line4 vss {0.15f*wire*cscale}
Cwfine_line5 fine_line5 vss {0.15f*wire*cscale}
Cwfine_line6 fine_line6 vss {0.15f*wire*cscale}
Cwfine_line7 fine_line7 vss {0.15f*wire*cscale}
.ends dco
