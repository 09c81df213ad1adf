* Bang-bang phase detector: StrongARM sampler, NAND latch, falling-edge retiming flop
.subckt bbpd vdd vss ref fb early

* reference buffer, true side clocks the sampler
Nrefan ref_b ref vss vss nmos_rvt l=20n nfin=4 aseo=4.752e-15 adeo=4.752e-15 pseo=3.04e-07 pdeo=3.04e-07  $ copy of the fb buffer
Nrefap ref_b ref vdd vdd pmos_rvt l=20n nfin=4 aseo=4.752e-15 adeo=4.752e-15 pseo=3.04e-07 pdeo=3.04e-07  $ copy of the fb buffer
Nrefbn clock ref_b vss vss nmos_rvt l=20n nfin=4 aseo=4.752e-15 adeo=4.752e-15 pseo=3.04e-07 pdeo=3.04e-07  $ copy of the fb buffer
Nrefbp clock ref_b vdd vdd pmos_rvt l=20n nfin=4 aseo=4.752e-15 adeo=4.752e-15 pseo=3.04e-07 pdeo=3.04e-07  $ copy of the fb buffer

* reference buffer, complement side clocks the retiming flop
Nrefgn ref vdd ref_pass vss nmos_rvt l=20n nfin=4 aseo=4.752e-15 adeo=4.752e-15 pseo=3.04e-07 pdeo=3.04e-07  $ copy of the fb buffer
Nrefgp ref vss ref_pass vdd pmos_rvt l=20n nfin=4 aseo=4.752e-15 adeo=4.752e-15 pseo=3.04e-07 pdeo=3.04e-07  $ copy of the fb buffer
Nrefcn retime_clock ref_pass vss vss nmos_rvt l=20n nfin=4 aseo=4.752e-15 adeo=4.752e-15 pseo=3.04e-07 pdeo=3.04e-07  $ copy of the fb buffer
Nrefcp retime_clock ref_pass vdd vdd pmos_rvt l=20n nfin=4 aseo=4.752e-15 adeo=4.752e-15 pseo=3.04e-07 pdeo=3.04e-07  $ copy of the fb buffer

* fb delay pair
* The sampler decides on fb about 8 ps after its clock crosses mid-rail, so fb is
* delayed by two inverters to bring the flip point to zero. They are gate delays
* like the aperture they cancel, which keeps the trim across corners.
Nfbdan fb_delay_b fb vss vss nmos_rvt l=20n nfin=8 aseo=9.504e-15 adeo=9.504e-15 pseo=5.2e-07 pdeo=5.2e-07  $ 8 fins, at 4 this pair held a third of the offset variance at slow
Nfbdap fb_delay_b fb vdd vdd pmos_rvt l=20n nfin=8 aseo=9.504e-15 adeo=9.504e-15 pseo=5.2e-07 pdeo=5.2e-07  $ as above
Nfbdbn fb_delayed fb_delay_b vss vss nmos_rvt l=20n nfin=8 aseo=9.504e-15 adeo=9.504e-15 pseo=5.2e-07 pdeo=5.2e-07  $ as above
Nfbdbp fb_delayed fb_delay_b vdd vdd pmos_rvt l=20n nfin=8 aseo=9.504e-15 adeo=9.504e-15 pseo=5.2e-07 pdeo=5.2e-07  $ as above

* fb buffer, true side
Nfban fb_b fb_delayed vss vss nmos_rvt l=20n nfin=4 aseo=4.752e-15 adeo=4.752e-15 pseo=3.04e-07 pdeo=3.04e-07  $ 4 fins, with 2-fin first stages the offset sigma was 1.1 ps
Nfbap fb_b fb_delayed vdd vdd pmos_rvt l=20n nfin=4 aseo=4.752e-15 adeo=4.752e-15 pseo=3.04e-07 pdeo=3.04e-07  $ equal fins, rvt pmos about as strong as nmos
Nfbbn fb_true fb_b vss vss nmos_rvt l=20n nfin=4 aseo=4.752e-15 adeo=4.752e-15 pseo=3.04e-07 pdeo=3.04e-07  $ fanout 2 onto the input gate, edge well above 40 mV/ps
Nfbbp fb_true fb_b vdd vdd pmos_rvt l=20n nfin=4 aseo=4.752e-15 adeo=4.752e-15 pseo=3.04e-07 pdeo=3.04e-07  $ fanout 2 onto the input gate

* fb buffer, complement side
Nfbgn fb_delayed vdd fb_pass vss nmos_rvt l=20n nfin=4 aseo=4.752e-15 adeo=4.752e-15 pseo=3.04e-07 pdeo=3.04e-07  $ always-on pass gate in place of the first inverter
Nfbgp fb_delayed vss fb_pass vdd pmos_rvt l=20n nfin=4 aseo=4.752e-15 adeo=4.752e-15 pseo=3.04e-07 pdeo=3.04e-07  $ always-on pass gate in place of the first inverter
Nfbcn fb_comp fb_pass vss vss nmos_rvt l=20n nfin=4 aseo=4.752e-15 adeo=4.752e-15 pseo=3.04e-07 pdeo=3.04e-07  $ same drive as the true side
Nfbcp fb_comp fb_pass vdd vdd pmos_rvt l=20n nfin=4 aseo=4.752e-15 adeo=4.752e-15 pseo=3.04e-07 pdeo=3.04e-07  $ same drive as the true side

* StrongARM sampler
Nsatail tail clock vss vss nmos_rvt l=20n nfin=8 aseo=9.504e-15 adeo=9.504e-15 pseo=5.2e-07 pdeo=5.2e-07  $ as wide as one input device
Nsainl left fb_true tail vss nmos_rvt l=20n nfin=8 aseo=9.504e-15 adeo=9.504e-15 pseo=5.2e-07 pdeo=5.2e-07  $ 8 fins, 3-sigma pair mismatch near 40 mV
Nsainr right fb_comp tail vss nmos_rvt l=20n nfin=8 aseo=9.504e-15 adeo=9.504e-15 pseo=5.2e-07 pdeo=5.2e-07  $ 8 fins, matched to the left input
Nsabll left vdd tail vss nmos_rvt l=40n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ bleed, see below; l=40n, as 1 fin at l=20n it was the largest single offset term
Nsablr right vdd tail vss nmos_rvt l=40n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ bleed, see below
Nsalnl early_b late_b left vss nmos_rvt l=20n nfin=8 aseo=9.504e-15 adeo=9.504e-15 pseo=5.2e-07 pdeo=5.2e-07  $ latch nmos, as wide as the input, at 4 fins it gave 0.3 ps of offset sigma at slow
Nsalnr late_b early_b right vss nmos_rvt l=20n nfin=8 aseo=9.504e-15 adeo=9.504e-15 pseo=5.2e-07 pdeo=5.2e-07  $ latch nmos, matched to the left side
Nsalpl early_b late_b vdd vdd pmos_rvt l=20n nfin=4 aseo=4.752e-15 adeo=4.752e-15 pseo=3.04e-07 pdeo=3.04e-07  $ latch pmos, regeneration speed
Nsalpr late_b early_b vdd vdd pmos_rvt l=20n nfin=4 aseo=4.752e-15 adeo=4.752e-15 pseo=3.04e-07 pdeo=3.04e-07  $ latch pmos, regeneration speed
Nsarol early_b clock vdd vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ output reset
Nsaror late_b clock vdd vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ output reset
Nsaril left clock vdd vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ inner reset, no charge carried to the next cycle
Nsairr right clock vdd vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ inner reset

* The inputs are rail to rail, so near the flip point fb swaps while the sampler
* integrates and leaves one side with its input device off. Without the bleeds that
* side floats and the latch can hang half-way for the whole clock phase.

* NAND set-reset latch
* The sampler outputs drive the bottom devices of the stacks. On the top devices the
* gate load changed with the latch state and gave 1.5 ps of hysteresis.
Nsrean early_held late_held sr_early vss nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ minimum NAND, stack of two
Nsreab sr_early early_b vss vss nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ minimum NAND, stack of two
Nsreap early_held early_b vdd vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ minimum NAND
Nsrebp early_held late_held vdd vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ minimum NAND
Nsrlan late_held early_held sr_late vss nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ mirror of the early side
Nsrlab sr_late late_b vss vss nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ mirror of the early side
Nsrlap late_held late_b vdd vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ mirror of the early side
Nsrlbp late_held early_held vdd vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ mirror of the early side

* retiming flop, rises with retime_clock at the falling reference edge
Nrtkn retime_clock_b retime_clock vss vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ local clock inverter
Nrtkp retime_clock_b retime_clock vdd vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ local clock inverter
Nrtmgn early_held retime_clock_b master vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ master input gate, open while the clock is low
Nrtmgp early_held retime_clock master vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ master input gate
Nrtmin master_b master vss vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ master inverter
Nrtmip master_b master vdd vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ master inverter
Nrtmfn master master_b master_kn vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ master keeper, weak
Nrtmfk master_kn retime_clock vss vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ master keeper clock
Nrtmfp master master_b master_kp vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ master keeper, weak
Nrtmfc master_kp retime_clock_b vdd vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ master keeper clock
Nrtsgn master_b retime_clock slave vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ slave input gate, open while the clock is high
Nrtsgp master_b retime_clock_b slave vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ slave input gate
Nrtsin slave_b slave vss vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ slave inverter
Nrtsip slave_b slave vdd vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ slave inverter
Nrtsfn slave slave_b slave_kn vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ slave keeper, weak
Nrtsfk slave_kn retime_clock_b vss vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ slave keeper clock
Nrtsfp slave slave_b slave_kp vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ slave keeper, weak
Nrtsfc slave_kp retime_clock vdd vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ slave keeper clock
Nrton early slave vss vss nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ output stage for the logic input
Nrtop early slave vdd vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ output stage for the logic input

* wire loads
Cwref_b ref_b vss {0.15f*wire*cscale}
Cwclock clock vss {0.15f*wire*cscale}
Cwref_pass ref_pass vss {0.15f*wire*cscale}
Cwretime_clock retime_clock vss {0.15f*wire*cscale}
Cwfb_delay_b fb_delay_b vss {0.15f*wire*cscale}
Cwfb_delayed fb_delayed vss {0.15f*wire*cscale}
Cwfb_b fb_b vss {0.15f*wire*cscale}
Cwfb_true fb_true vss {0.15f*wire*cscale}
Cwfb_pass fb_pass vss {0.15f*wire*cscale}
Cwfb_comp fb_comp vss {0.15f*wire*cscale}
Cwtail tail vss {0.15f*wire*cscale}
Cwleft left vss {0.15f*wire*cscale}
Cwright right vss {0.15f*wire*cscale}
Cwearly_b early_b vss {0.15f*wire*cscale}
Cwlate_b late_b vss {0.15f*wire*cscale}
Cwsr_early sr_early vss {0.15f*wire*cscale}
Cwsr_late sr_late vss {0.15f*wire*cscale}
Cwearly_held early_held vss {0.15f*wire*cscale}
Cwlate_held late_held vss {0.15f*wire*cscale}
Cwretime_clock_b retime_clock_b vss {0.15f*wire*cscale}
Cwmaster master vss {0.15f*wire*cscale}
Cwmaster_b master_b vss {0.15f*wire*cscale}
Cwmaster_kn master_kn vss {0.15f*wire*cscale}
Cwmaster_kp master_kp vss {0.15f*wire*cscale}
Cwslave slave vss {0.15f*wire*cscale}
Cwslave_b slave_b vss {0.15f*wire*cscale}
Cwslave_kn slave_kn vss {0.15f*wire*cscale}
Cwslave_kp slave_kp vss {0.15f*wire*cscale}

.ends bbpd
