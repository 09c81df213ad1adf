* Ring DCO: four pseudo-differential stages, 7-bit band bank, 8-bit fine bank
.subckt dco vdd vss en band6 band5 band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 outp outn

* enable
Nenn en_b en vss vss nmos_rvt l=20n nfin=1 $ drives one hold gate
Nenp en_b en vdd vdd pmos_rvt l=20n nfin=1 $ drives one hold gate

* ring rails, lightly starved
* The header and footer stay on and drop about 30 mV each in band 0. They trim the
* ring's drive so that its own capacitance can set the fine step without a fixed load.
Nhead vdd_ring vss vdd vdd pmos_rvt l=20n nfin=80 $ about 35 mV average drop in band 0, output swing stays near the rails
Nfoot vss_ring vdd vss vss nmos_rvt l=20n nfin=80 $ matches the header

* stage 1, crossed input closes the ring
Nm1an a1 outn vss_ring vss nmos_rvt l=40n nfin=16 $ 16 fins set the ring capacitance for the fine step, l=40n for flicker noise
Nm1ap a1 outn vdd_ring vdd pmos_rvt l=40n nfin=16 $ equal fins give matched rise and fall here
Nx1an a1 b1 vss_ring vss nmos_rvt l=40n nfin=11 $ 11/16 of the main inverter locks the sides in opposition without latching
Nx1ap a1 b1 vdd_ring vdd pmos_rvt l=40n nfin=11 $ same ratio as the NMOS
Nm1bn b1 outp vss_ring vss nmos_rvt l=40n nfin=16 $ main inverter
Nm1bp b1 outp vdd_ring vdd pmos_rvt l=40n nfin=16 $ main inverter
Nx1bn b1 a1 vss_ring vss nmos_rvt l=40n nfin=11 $ coupling inverter
Nx1bp b1 a1 vdd_ring vdd pmos_rvt l=40n nfin=11 $ coupling inverter

* stage 2
Nm2an a2 a1 vss_ring vss nmos_rvt l=40n nfin=16 $ main inverter
Nm2ap a2 a1 vdd_ring vdd pmos_rvt l=40n nfin=16 $ main inverter
Nx2an a2 b2 vss_ring vss nmos_rvt l=40n nfin=11 $ coupling inverter
Nx2ap a2 b2 vdd_ring vdd pmos_rvt l=40n nfin=11 $ coupling inverter
Nm2bn b2 b1 vss_ring vss nmos_rvt l=40n nfin=16 $ main inverter
Nm2bp b2 b1 vdd_ring vdd pmos_rvt l=40n nfin=16 $ main inverter
Nx2bn b2 a2 vss_ring vss nmos_rvt l=40n nfin=11 $ coupling inverter
Nx2bp b2 a2 vdd_ring vdd pmos_rvt l=40n nfin=11 $ coupling inverter

* stage 3
Nm3an a3 a2 vss_ring vss nmos_rvt l=40n nfin=16 $ main inverter
Nm3ap a3 a2 vdd_ring vdd pmos_rvt l=40n nfin=16 $ main inverter
Nx3an a3 b3 vss_ring vss nmos_rvt l=40n nfin=11 $ coupling inverter
Nx3ap a3 b3 vdd_ring vdd pmos_rvt l=40n nfin=11 $ coupling inverter
Nm3bn b3 b2 vss_ring vss nmos_rvt l=40n nfin=16 $ main inverter
Nm3bp b3 b2 vdd_ring vdd pmos_rvt l=40n nfin=16 $ main inverter
Nx3bn b3 a3 vss_ring vss nmos_rvt l=40n nfin=11 $ coupling inverter
Nx3bp b3 a3 vdd_ring vdd pmos_rvt l=40n nfin=11 $ coupling inverter

* stage 4
Nm4an outp a3 vss_ring vss nmos_rvt l=40n nfin=16 $ main inverter
Nm4ap outp a3 vdd_ring vdd pmos_rvt l=40n nfin=16 $ main inverter
Nx4an outp outn vss_ring vss nmos_rvt l=40n nfin=11 $ coupling inverter
Nx4ap outp outn vdd_ring vdd pmos_rvt l=40n nfin=11 $ coupling inverter
Nm4bn outn b3 vss_ring vss nmos_rvt l=40n nfin=16 $ main inverter
Nm4bp outn b3 vdd_ring vdd pmos_rvt l=40n nfin=16 $ main inverter
Nx4bn outn outp vss_ring vss nmos_rvt l=40n nfin=11 $ coupling inverter
Nx4bp outn outp vdd_ring vdd pmos_rvt l=40n nfin=11 $ coupling inverter

* hold stage 1 apart while en is low
* The ring's odd inversion makes stage 1 fight these devices, so each outdrives a
* starved 16-fin main inverter. The off pair on the other side matches the load.
Nhoap a1 en vdd vdd pmos_rvt l=20n nfin=24 $ overpowers the stage 1 NMOS at l=20n
Nhobn b1 en_b vss vss nmos_rvt l=20n nfin=24 $ overpowers the stage 1 PMOS at l=20n
Nhoan a1 vss vss vss nmos_rvt l=20n nfin=24 $ always off, balances Nhobn on b1
Nhobp b1 vdd vdd vdd pmos_rvt l=20n nfin=24 $ always off, balances Nhoap on a1

* band lines
* Two inversions per bit so that a high band bit turns its NMOS switches on.
Nbi0n band_b0 band0 vss vss nmos_rvt l=20n nfin=1 $ gate load only
Nbi0p band_b0 band0 vdd vdd pmos_rvt l=20n nfin=1 $ gate load only
Nbl0n band_line0 band_b0 vss vss nmos_rvt l=20n nfin=1 $ settles 32 switch fins well inside a reference cycle
Nbl0p band_line0 band_b0 vdd vdd pmos_rvt l=20n nfin=1 $ settles 32 switch fins well inside a reference cycle
Nbi1n band_b1 band1 vss vss nmos_rvt l=20n nfin=1 $ gate load only
Nbi1p band_b1 band1 vdd vdd pmos_rvt l=20n nfin=1 $ gate load only
Nbl1n band_line1 band_b1 vss vss nmos_rvt l=20n nfin=1 $ line driver
Nbl1p band_line1 band_b1 vdd vdd pmos_rvt l=20n nfin=1 $ line driver
Nbi2n band_b2 band2 vss vss nmos_rvt l=20n nfin=1 $ gate load only
Nbi2p band_b2 band2 vdd vdd pmos_rvt l=20n nfin=1 $ gate load only
Nbl2n band_line2 band_b2 vss vss nmos_rvt l=20n nfin=1 $ line driver
Nbl2p band_line2 band_b2 vdd vdd pmos_rvt l=20n nfin=1 $ line driver
Nbi3n band_b3 band3 vss vss nmos_rvt l=20n nfin=1 $ gate load only
Nbi3p band_b3 band3 vdd vdd pmos_rvt l=20n nfin=1 $ gate load only
Nbl3n band_line3 band_b3 vss vss nmos_rvt l=20n nfin=2 $ line driver
Nbl3p band_line3 band_b3 vdd vdd pmos_rvt l=20n nfin=2 $ line driver
Nbi4n band_b4 band4 vss vss nmos_rvt l=20n nfin=1 $ gate load only
Nbi4p band_b4 band4 vdd vdd pmos_rvt l=20n nfin=1 $ gate load only
Nbl4n band_line4 band_b4 vss vss nmos_rvt l=20n nfin=2 $ line driver
Nbl4p band_line4 band_b4 vdd vdd pmos_rvt l=20n nfin=2 $ line driver
Nbi5n band_b5 band5 vss vss nmos_rvt l=20n nfin=1 $ gate load only
Nbi5p band_b5 band5 vdd vdd pmos_rvt l=20n nfin=1 $ gate load only
Nbl5n band_line5 band_b5 vss vss nmos_rvt l=20n nfin=4 $ settles 1024 switch fins well inside a reference cycle
Nbl5p band_line5 band_b5 vdd vdd pmos_rvt l=20n nfin=4 $ settles 1024 switch fins well inside a reference cycle
Nbi6n band_b6 band6 vss vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07 $ gate load only
Nbi6p band_b6 band6 vdd vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07 $ gate load only
Nbl6n band_line6 band_b6 vss vss nmos_rvt l=20n nfin=8 aseo=9.504e-15 adeo=9.504e-15 pseo=5.2e-07 pdeo=5.2e-07 $ line driver
Nbl6p band_line6 band_b6 vdd vdd pmos_rvt l=20n nfin=8 aseo=9.504e-15 adeo=9.504e-15 pseo=5.2e-07 pdeo=5.2e-07 $ line driver

* band capacitors, on every ring node
* The small bits are drawn above their binary weight. An off switch leaves its wire
* load and drain in series with the capacitor, and without the trim the step at
* each carry of the band code would come out up to twice the others.
Cb0_a1 a1 sw0_a1 {0.63f*cscale}
Nsw0_a1 sw0_a1 band_line0 vss vss nmos_rvt l=20n nfin=4 $ 4 fins per unit keep the switch time constant near 1 ps
Cb1_a1 a1 sw1_a1 {1.16f*cscale}
Nsw1_a1 sw1_a1 band_line1 vss vss nmos_rvt l=20n nfin=8 $ scaled with its capacitor
Cb2_a1 a1 sw2_a1 {2.2f*cscale}
Nsw2_a1 sw2_a1 band_line2 vss vss nmos_rvt l=20n nfin=16 $ scaled with its capacitor
Cb3_a1 a1 sw3_a1 {4.29f*cscale}
Nsw3_a1 sw3_a1 band_line3 vss vss nmos_rvt l=20n nfin=32 $ scaled with its capacitor
Cb4_a1 a1 sw4_a1 {8.46f*cscale}
Nsw4_a1 sw4_a1 band_line4 vss vss nmos_rvt l=20n nfin=64 $ scaled with its capacitor
Cb5_a1 a1 sw5_a1 {16.79f*cscale}
Nsw5_a1 sw5_a1 band_line5 vss vss nmos_rvt l=20n nfin=128 $ scaled with its capacitor
Cb6_a1 a1 sw6_a1 {33.6f*cscale}
Nsw6_a1 sw6_a1 band_line6 vss vss nmos_rvt l=20n nfin=256 aseo=3.0413e-13 adeo=3.0413e-13 pseo=1.3912e-05 pdeo=1.3912e-05 $ scaled with its capacitor
Cb0_b1 b1 sw0_b1 {0.63f*cscale}
Nsw0_b1 sw0_b1 band_line0 vss vss nmos_rvt l=20n nfin=4 $ scaled with its capacitor
Cb1_b1 b1 sw1_b1 {1.16f*cscale}
Nsw1_b1 sw1_b1 band_line1 vss vss nmos_rvt l=20n nfin=8 $ scaled with its capacitor
Cb2_b1 b1 sw2_b1 {2.2f*cscale}
Nsw2_b1 sw2_b1 band_line2 vss vss nmos_rvt l=20n nfin=16 $ scaled with its capacitor
Cb3_b1 b1 sw3_b1 {4.29f*cscale}
Nsw3_b1 sw3_b1 band_line3 vss vss nmos_rvt l=20n nfin=32 $ scaled with its capacitor
Cb4_b1 b1 sw4_b1 {8.46f*cscale}
Nsw4_b1 sw4_b1 band_line4 vss vss nmos_rvt l=20n nfin=64 $ scaled with its capacitor
Cb5_b1 b1 sw5_b1 {16.79f*cscale}
Nsw5_b1 sw5_b1 band_line5 vss vss nmos_rvt l=20n nfin=128 $ scaled with its capacitor
Cb6_b1 b1 sw6_b1 {33.6f*cscale}
Nsw6_b1 sw6_b1 band_line6 vss vss nmos_rvt l=20n nfin=256 aseo=3.0413e-13 adeo=3.0413e-13 pseo=1.3912e-05 pdeo=1.3912e-05 $ scaled with its capacitor
Cb0_a2 a2 sw0_a2 {0.63f*cscale}
Nsw0_a2 sw0_a2 band_line0 vss vss nmos_rvt l=20n nfin=4 $ scaled with its capacitor
Cb1_a2 a2 sw1_a2 {1.16f*cscale}
Nsw1_a2 sw1_a2 band_line1 vss vss nmos_rvt l=20n nfin=8 $ scaled with its capacitor
Cb2_a2 a2 sw2_a2 {2.2f*cscale}
Nsw2_a2 sw2_a2 band_line2 vss vss nmos_rvt l=20n nfin=16 $ scaled with its capacitor
Cb3_a2 a2 sw3_a2 {4.29f*cscale}
Nsw3_a2 sw3_a2 band_line3 vss vss nmos_rvt l=20n nfin=32 $ scaled with its capacitor
Cb4_a2 a2 sw4_a2 {8.46f*cscale}
Nsw4_a2 sw4_a2 band_line4 vss vss nmos_rvt l=20n nfin=64 $ scaled with its capacitor
Cb5_a2 a2 sw5_a2 {16.79f*cscale}
Nsw5_a2 sw5_a2 band_line5 vss vss nmos_rvt l=20n nfin=128 $ scaled with its capacitor
Cb6_a2 a2 sw6_a2 {33.6f*cscale}
Nsw6_a2 sw6_a2 band_line6 vss vss nmos_rvt l=20n nfin=256 aseo=3.0413e-13 adeo=3.0413e-13 pseo=1.3912e-05 pdeo=1.3912e-05 $ scaled with its capacitor
Cb0_b2 b2 sw0_b2 {0.63f*cscale}
Nsw0_b2 sw0_b2 band_line0 vss vss nmos_rvt l=20n nfin=4 $ scaled with its capacitor
Cb1_b2 b2 sw1_b2 {1.16f*cscale}
Nsw1_b2 sw1_b2 band_line1 vss vss nmos_rvt l=20n nfin=8 $ scaled with its capacitor
Cb2_b2 b2 sw2_b2 {2.2f*cscale}
Nsw2_b2 sw2_b2 band_line2 vss vss nmos_rvt l=20n nfin=16 $ scaled with its capacitor
Cb3_b2 b2 sw3_b2 {4.29f*cscale}
Nsw3_b2 sw3_b2 band_line3 vss vss nmos_rvt l=20n nfin=32 $ scaled with its capacitor
Cb4_b2 b2 sw4_b2 {8.46f*cscale}
Nsw4_b2 sw4_b2 band_line4 vss vss nmos_rvt l=20n nfin=64 $ scaled with its capacitor
Cb5_b2 b2 sw5_b2 {16.79f*cscale}
Nsw5_b2 sw5_b2 band_line5 vss vss nmos_rvt l=20n nfin=128 $ scaled with its capacitor
Cb6_b2 b2 sw6_b2 {33.6f*cscale}
Nsw6_b2 sw6_b2 band_line6 vss vss nmos_rvt l=20n nfin=256 aseo=3.0413e-13 adeo=3.0413e-13 pseo=1.3912e-05 pdeo=1.3912e-05 $ scaled with its capacitor
Cb0_a3 a3 sw0_a3 {0.63f*cscale}
Nsw0_a3 sw0_a3 band_line0 vss vss nmos_rvt l=20n nfin=4 $ scaled with its capacitor
Cb1_a3 a3 sw1_a3 {1.16f*cscale}
Nsw1_a3 sw1_a3 band_line1 vss vss nmos_rvt l=20n nfin=8 $ scaled with its capacitor
Cb2_a3 a3 sw2_a3 {2.2f*cscale}
Nsw2_a3 sw2_a3 band_line2 vss vss nmos_rvt l=20n nfin=16 $ scaled with its capacitor
Cb3_a3 a3 sw3_a3 {4.29f*cscale}
Nsw3_a3 sw3_a3 band_line3 vss vss nmos_rvt l=20n nfin=32 $ scaled with its capacitor
Cb4_a3 a3 sw4_a3 {8.46f*cscale}
Nsw4_a3 sw4_a3 band_line4 vss vss nmos_rvt l=20n nfin=64 $ scaled with its capacitor
Cb5_a3 a3 sw5_a3 {16.79f*cscale}
Nsw5_a3 sw5_a3 band_line5 vss vss nmos_rvt l=20n nfin=128 $ scaled with its capacitor
Cb6_a3 a3 sw6_a3 {33.6f*cscale}
Nsw6_a3 sw6_a3 band_line6 vss vss nmos_rvt l=20n nfin=256 aseo=3.0413e-13 adeo=3.0413e-13 pseo=1.3912e-05 pdeo=1.3912e-05 $ scaled with its capacitor
Cb0_b3 b3 sw0_b3 {0.63f*cscale}
Nsw0_b3 sw0_b3 band_line0 vss vss nmos_rvt l=20n nfin=4 $ scaled with its capacitor
Cb1_b3 b3 sw1_b3 {1.16f*cscale}
Nsw1_b3 sw1_b3 band_line1 vss vss nmos_rvt l=20n nfin=8 $ scaled with its capacitor
Cb2_b3 b3 sw2_b3 {2.2f*cscale}
Nsw2_b3 sw2_b3 band_line2 vss vss nmos_rvt l=20n nfin=16 $ scaled with its capacitor
Cb3_b3 b3 sw3_b3 {4.29f*cscale}
Nsw3_b3 sw3_b3 band_line3 vss vss nmos_rvt l=20n nfin=32 $ scaled with its capacitor
Cb4_b3 b3 sw4_b3 {8.46f*cscale}
Nsw4_b3 sw4_b3 band_line4 vss vss nmos_rvt l=20n nfin=64 $ scaled with its capacitor
Cb5_b3 b3 sw5_b3 {16.79f*cscale}
Nsw5_b3 sw5_b3 band_line5 vss vss nmos_rvt l=20n nfin=128 $ scaled with its capacitor
Cb6_b3 b3 sw6_b3 {33.6f*cscale}
Nsw6_b3 sw6_b3 band_line6 vss vss nmos_rvt l=20n nfin=256 aseo=3.0413e-13 adeo=3.0413e-13 pseo=1.3912e-05 pdeo=1.3912e-05 $ scaled with its capacitor
Cb0_outp outp sw0_outp {0.63f*cscale}
Nsw0_outp sw0_outp band_line0 vss vss nmos_rvt l=20n nfin=4 $ scaled with its capacitor
Cb1_outp outp sw1_outp {1.16f*cscale}
Nsw1_outp sw1_outp band_line1 vss vss nmos_rvt l=20n nfin=8 $ scaled with its capacitor
Cb2_outp outp sw2_outp {2.2f*cscale}
Nsw2_outp sw2_outp band_line2 vss vss nmos_rvt l=20n nfin=16 $ scaled with its capacitor
Cb3_outp outp sw3_outp {4.29f*cscale}
Nsw3_outp sw3_outp band_line3 vss vss nmos_rvt l=20n nfin=32 $ scaled with its capacitor
Cb4_outp outp sw4_outp {8.46f*cscale}
Nsw4_outp sw4_outp band_line4 vss vss nmos_rvt l=20n nfin=64 $ scaled with its capacitor
Cb5_outp outp sw5_outp {16.79f*cscale}
Nsw5_outp sw5_outp band_line5 vss vss nmos_rvt l=20n nfin=128 $ scaled with its capacitor
Cb6_outp outp sw6_outp {33.6f*cscale}
Nsw6_outp sw6_outp band_line6 vss vss nmos_rvt l=20n nfin=256 aseo=3.0413e-13 adeo=3.0413e-13 pseo=1.3912e-05 pdeo=1.3912e-05 $ scaled with its capacitor
Cb0_outn outn sw0_outn {0.63f*cscale}
Nsw0_outn sw0_outn band_line0 vss vss nmos_rvt l=20n nfin=4 $ scaled with its capacitor
Cb1_outn outn sw1_outn {1.16f*cscale}
Nsw1_outn sw1_outn band_line1 vss vss nmos_rvt l=20n nfin=8 $ scaled with its capacitor
Cb2_outn outn sw2_outn {2.2f*cscale}
Nsw2_outn sw2_outn band_line2 vss vss nmos_rvt l=20n nfin=16 $ scaled with its capacitor
Cb3_outn outn sw3_outn {4.29f*cscale}
Nsw3_outn sw3_outn band_line3 vss vss nmos_rvt l=20n nfin=32 $ scaled with its capacitor
Cb4_outn outn sw4_outn {8.46f*cscale}
Nsw4_outn sw4_outn band_line4 vss vss nmos_rvt l=20n nfin=64 $ scaled with its capacitor
Cb5_outn outn sw5_outn {16.79f*cscale}
Nsw5_outn sw5_outn band_line5 vss vss nmos_rvt l=20n nfin=128 $ scaled with its capacitor
Cb6_outn outn sw6_outn {33.6f*cscale}
Nsw6_outn sw6_outn band_line6 vss vss nmos_rvt l=20n nfin=256 aseo=3.0413e-13 adeo=3.0413e-13 pseo=1.3912e-05 pdeo=1.3912e-05 $ scaled with its capacitor

* fine lines
* The loads pump charge into their line at twice the ring frequency, so each line
* driver is a quarter of its load. With a 4-fin bit 7 driver the step from fine
* code 127 to 128 came out negative.
Nfl0n fine_line0 fine0 vss vss nmos_rvt l=20n nfin=1 $ one load fin
Nfl0p fine_line0 fine0 vdd vdd pmos_rvt l=20n nfin=1 $ one load fin
Nfl1n fine_line1 fine1 vss vss nmos_rvt l=20n nfin=1 $ a quarter of its load fins, one at least
Nfl1p fine_line1 fine1 vdd vdd pmos_rvt l=20n nfin=1 $ a quarter of its load fins, one at least
Nfl2n fine_line2 fine2 vss vss nmos_rvt l=20n nfin=1 $ a quarter of its load fins, one at least
Nfl2p fine_line2 fine2 vdd vdd pmos_rvt l=20n nfin=1 $ a quarter of its load fins, one at least
Nfl3n fine_line3 fine3 vss vss nmos_rvt l=20n nfin=2 $ a quarter of its load fins, one at least
Nfl3p fine_line3 fine3 vdd vdd pmos_rvt l=20n nfin=2 $ a quarter of its load fins, one at least
Nfl4n fine_line4 fine4 vss vss nmos_rvt l=20n nfin=4 $ a quarter of its load fins, one at least
Nfl4p fine_line4 fine4 vdd vdd pmos_rvt l=20n nfin=4 $ a quarter of its load fins, one at least
Nfl5n fine_line5 fine5 vss vss nmos_rvt l=20n nfin=8 $ a quarter of its load fins, one at least
Nfl5p fine_line5 fine5 vdd vdd pmos_rvt l=20n nfin=8 $ a quarter of its load fins, one at least
Nfl6n fine_line6 fine6 vss vss nmos_rvt l=20n nfin=16 $ a quarter of its load fins, one at least
Nfl6p fine_line6 fine6 vdd vdd pmos_rvt l=20n nfin=16 $ a quarter of its load fins, one at least
Nfl7n fine_line7 fine7 vss vss nmos_rvt l=20n nfin=32 $ a quarter of its load fins, one at least
Nfl7p fine_line7 fine7 vdd vdd pmos_rvt l=20n nfin=32 $ a quarter of its load fins, one at least

* fine loads, gate on the ring and channel on the line
* A high fine bit grounds the line and turns its PMOS off, which raises the frequency.
* Bit 0 sits on a1 alone so that one step is a single fin. Bit 7 carries one extra
* fin on b1 to balance bit 0 and keep the 127 to 128 step positive.
Nfn7_a1 fine_line7 a1 fine_line7 vdd pmos_rvt l=20n nfin=32 $ bit 7 spread over stages 1 and 2
Nfn7_b1 fine_line7 b1 fine_line7 vdd pmos_rvt l=20n nfin=33 $ 32 plus the balancing fin
Nfn0_a1 fine_line0 a1 fine_line0 vdd pmos_rvt l=20n nfin=1 $ one fin is the smallest step the kit allows
Nfn7_a2 fine_line7 a2 fine_line7 vdd pmos_rvt l=20n nfin=32 $ bit 7 spread over stages 1 and 2
Nfn7_b2 fine_line7 b2 fine_line7 vdd pmos_rvt l=20n nfin=32 $ bit 7 spread over stages 1 and 2
Nfn1_a2 fine_line1 a2 fine_line1 vdd pmos_rvt l=20n nfin=1 $ bit 1, half on each side
Nfn1_b2 fine_line1 b2 fine_line1 vdd pmos_rvt l=20n nfin=1 $ bit 1, half on each side
Nfn6_a3 fine_line6 a3 fine_line6 vdd pmos_rvt l=20n nfin=32 $ bit 6, half on each side
Nfn6_b3 fine_line6 b3 fine_line6 vdd pmos_rvt l=20n nfin=32 $ bit 6, half on each side
Nfn2_a3 fine_line2 a3 fine_line2 vdd pmos_rvt l=20n nfin=2 $ bit 2, half on each side
Nfn2_b3 fine_line2 b3 fine_line2 vdd pmos_rvt l=20n nfin=2 $ bit 2, half on each side
Nfn5_outp fine_line5 outp fine_line5 vdd pmos_rvt l=20n nfin=16 $ bit 5 on the output stage, which also carries the output load
Nfn5_outn fine_line5 outn fine_line5 vdd pmos_rvt l=20n nfin=16 $ bit 5 on the output stage, which also carries the output load
Nfn4_outp fine_line4 outp fine_line4 vdd pmos_rvt l=20n nfin=8 $ bit 4 on the output stage, which also carries the output load
Nfn4_outn fine_line4 outn fine_line4 vdd pmos_rvt l=20n nfin=8 $ bit 4 on the output stage, which also carries the output load
Nfn3_outp fine_line3 outp fine_line3 vdd pmos_rvt l=20n nfin=4 $ bit 3 on the output stage, which also carries the output load
Nfn3_outn fine_line3 outn fine_line3 vdd pmos_rvt l=20n nfin=4 $ bit 3 on the output stage, which also carries the output load

* wire loads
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
Cwband_line0 band_line0 vss {0.15f*wire*cscale}
Cwband_b1 band_b1 vss {0.15f*wire*cscale}
Cwband_line1 band_line1 vss {0.15f*wire*cscale}
Cwband_b2 band_b2 vss {0.15f*wire*cscale}
Cwband_line2 band_line2 vss {0.15f*wire*cscale}
Cwband_b3 band_b3 vss {0.15f*wire*cscale}
Cwband_line3 band_line3 vss {0.15f*wire*cscale}
Cwband_b4 band_b4 vss {0.15f*wire*cscale}
Cwband_line4 band_line4 vss {0.15f*wire*cscale}
Cwband_b5 band_b5 vss {0.15f*wire*cscale}
Cwband_line5 band_line5 vss {0.15f*wire*cscale}
Cwband_b6 band_b6 vss {0.15f*wire*cscale}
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
