DCO supply regulator: bring-up with the bypass, and a step down across the supply range
* Same stand-in load as the small-signal deck, in a deck of its own: with the
* small-signal copies in the same transient, the fast corner crawled after the
* step on steps of about 0.2 ns.
.include header.sp
.include cells.sp

.param ring_current=2.2m
.param held_current=1.82m
.param k=0.76
.param ring_r={1/(3.9*ring_current)}
.param ring_stall={k*vdd-ring_current*ring_r}

* bring-up in the sequencer's order: the supply ramps with the bypass closed
* (reset), the DCO is enabled as soon as the supply is up, runs for 512
* reference cycles on the bypassed reference, and the bypass then opens; the
* run ends 3 us after the enable
.param supply_ramp=100n
.param ring_enable=100n
.param bypass_open={ring_enable+512*4n}

* supply step of the headroom run, across the whole supply range, long after
* the bypass has opened, so the filtered reference stays at k times 0.735 V
.param step_high=0.735
.param step_low=0.665
.param step_at=2.5u
.param step_edge=100p

Vsupply_start vdd_start 0 pwl(0 0 {supply_ramp} {vdd})
Vbypass_start bypass_src 0 pwl(0 0 {supply_ramp} {vdd} {bypass_open} {vdd} {bypass_open+20p} 0)
Rbypass_start bypass_src bypass_start {1k*rscale}
Xstart vdd_start 0 bypass_start rail_start dco_supply
Rstart_held rail_start 0 {k*vdd/held_current}
Venable_start enable_start 0 pwl(0 0 {ring_enable} 0 {ring_enable+20p} 1)
Bring_start rail_start 0 i={v(enable_start)*max(v(rail_start)-ring_stall, 0)/ring_r}

Vsupply_step vdd_step 0 pwl(0 0 {supply_ramp} {step_high} {step_at} {step_high} {step_at+step_edge} {step_low})
Vbypass_step bypass_step_src 0 pwl(0 0 {supply_ramp} {step_high} {bypass_open} {step_high} {bypass_open+20p} 0)
Rbypass_step bypass_step_src bypass_step {1k*rscale}
Xstep vdd_step 0 bypass_step rail_step dco_supply
Rstep_held rail_step 0 {k*step_high/held_current}
Bring_step rail_step 0 i={max(v(rail_step)-k*step_high+ring_current*ring_r, 0)/ring_r}

.options sparse
.control
tran 0.1n 3.1u 0 0.2n
wrdata tran_start.txt v(rail_start) v(xstart.ref)
wrdata tran_step.txt v(vdd_step) v(rail_step)
echo SIM_END
.endc
.end
