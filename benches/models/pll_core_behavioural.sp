* Behavioural PLL core for the settling run, same ports as pll_core
.subckt pll_core_behavioural vdd vss ref en band5 band4 band3 band2 band1 band0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 p3 p2 p1 p0 s1 s0 spine fb early
+ params: t0=172.4p kband=0.045 kfine=2.5e-4 fine_mid=128

* codes as numbers
Bband band vss V = u(v(band0)-vdd/2) + 2*u(v(band1)-vdd/2) + 4*u(v(band2)-vdd/2)
+ + 8*u(v(band3)-vdd/2) + 16*u(v(band4)-vdd/2) + 32*u(v(band5)-vdd/2)
Bfine fine vss V = u(v(fine0)-vdd/2) + 2*u(v(fine1)-vdd/2) + 4*u(v(fine2)-vdd/2)
+ + 8*u(v(fine3)-vdd/2) + 16*u(v(fine4)-vdd/2) + 32*u(v(fine5)-vdd/2)
+ + 64*u(v(fine6)-vdd/2) + 128*u(v(fine7)-vdd/2)
Bratio ratio vss V = 2*(u(v(p0)-vdd/2) + 2*u(v(p1)-vdd/2) + 4*u(v(p2)-vdd/2) + 8*u(v(p3)-vdd/2))
+ + u(v(s0)-vdd/2) + 2*u(v(s1)-vdd/2)

* DCO phase in cycles
Cphase theta vss 1
Rphase theta vss 1e12
Bphase vss theta I = u(v(en)-vdd/2) / (t0*(1+kband*v(band))*(1-kfine*(v(fine)-fine_mid)))
Boutp outp vss V = vdd/2*(1 + tanh(100*sin(2*pi*v(theta))))
Bspine spine vss V = v(outp)

* divider, rising edge when the phase passes a multiple of N
Bfb fb vss V = vdd/2*(1 + tanh(100*sin(2*pi*v(theta)/max(v(ratio), 1))))

* detector: sample on the rising reference edge, retime on the falling one
.model bh_in adc_bridge in_low={vdd*0.45} in_high={vdd*0.55} rise_delay=1p fall_delay=1p
.model bh_out dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p
.model bh_dff d_dff clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p
.model bh_inv d_inverter rise_delay=1p fall_delay=1p
Aref [ref] [dref] bh_in
Afb [fb] [dfb] bh_in
Ainv dref drefb bh_inv
Asample dfb dref null null dsample dsampleb bh_dff
Aretime dsample drefb null null dearly dearlyb bh_dff
Aearly [dearly] [early] bh_out
.ends pll_core_behavioural
