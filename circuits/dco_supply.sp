* DCO supply regulator: filtered fraction of vdd, error amplifier and PMOS pass device
.subckt dco_supply vdd vss bypass rail

* reference divider, k = 0.76
* k must stay at or below 0.77 so that the pass device keeps 100 mV at 0.665 V
* just after a step down from 0.735 V, because the filtered reference does not
* follow the step.
Rtop vdd ref_raw {12k*rscale} $ 50 kohm in all keeps the divider's current near 14 uA
Rbottom ref_raw vss {38k*rscale} $ 38/50 sets k = 0.76
Cw_ref_raw ref_raw vss {0.15f*wire*cscale}

* reference filter, tau = 1 ms
Rfilter ref_raw ref {50Meg*rscale} $ with Cfilter, 1 ms, so a supply step reaches the rail only as a slope
Cfilter ref vss {20p*cscale} $ as small as the 1 ms allows beside 50 Mohm
Cw_ref ref vss {0.15f*wire*cscale}

* filter bypass from reset
Nbyn ref_raw bypass ref vss nmos_lvt l=20n nfin=8 aseo=9.504e-15 adeo=9.504e-15 pseo=5.2e-07 pdeo=5.2e-07 $ helps only while the reference is low, its gate drive is 0.15 V at 0.5 V
Nbyp ref_raw bypass_b ref vdd pmos_lvt l=20n nfin=8 aseo=9.504e-15 adeo=9.504e-15 pseo=5.2e-07 pdeo=5.2e-07 $ well under the divider's 9 kohm at slow, so the reference settles to 1% by 1.4 us
Nbin bypass_b bypass vss vss nmos_lvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07 $ drives the two switch gates only
Nbip bypass_b bypass vdd vdd pmos_lvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07 $ as above
Cw_bypass_b bypass_b vss {0.15f*wire*cscale}

* tail bias
Rbias vdd bias {17k*rscale} $ sets the tail through the 16:1 mirror
Nbias bias bias vss vss nmos_lvt l=40n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07 $ about 17.5 uA through Rbias
Ntail tail bias vss vss nmos_lvt l=40n nfin=32 aseo=3.8016e-14 adeo=3.8016e-14 pseo=1.816e-06 pdeo=1.816e-06 $ 16 times the bias, about 280 uA
Cw_bias bias vss {0.15f*wire*cscale}
Cw_tail tail vss {0.15f*wire*cscale}

* error amplifier
Nfeedback mirror rail tail vss nmos_slvt l=40n nfin=256 aseo=3.04128e-13 adeo=3.04128e-13 pseo=1.3912e-05 pdeo=1.3912e-05 $ wide for gm and low noise at a 0.5 V input, l=40n for flicker
Nreference gate ref tail vss nmos_slvt l=40n nfin=256 aseo=3.04128e-13 adeo=3.04128e-13 pseo=1.3912e-05 pdeo=1.3912e-05 $ matches Nfeedback
Nmirror mirror mirror vdd vdd pmos_slvt l=40n nfin=256 aseo=3.04128e-13 adeo=3.04128e-13 pseo=1.3912e-05 pdeo=1.3912e-05 $ sets the pass gate near its own bias, so the offset stays small
Nload gate mirror vdd vdd pmos_slvt l=40n nfin=256 aseo=3.04128e-13 adeo=3.04128e-13 pseo=1.3912e-05 pdeo=1.3912e-05 $ matches Nmirror
Cw_mirror mirror vss {0.15f*wire*cscale}
Cw_gate gate vss {0.15f*wire*cscale}

* pass device and output capacitor
Npass rail gate vdd vdd pmos_slvt l=20n nfin=4000 aseo=4.752e-12 adeo=4.752e-12 pseo=0.000216088 pdeo=0.000216088 $ 3.3 mA at fast with the gate well above 0 V, so it stays out of deep triode
Cout rail vss {3n*cscale} $ holds the rail above the loop's bandwidth, and sets its dominant pole

.ends dco_supply
