DCO supply regulator: rejection, loop gain, noise, DC error, settling and the supply step
.include header.sp
.include cells.sp
.include supply_open.sp

* ring load, set by the runner for the corner
* The ring is modelled as a resistor to its stall voltage, with the small-signal
* resistance 1/(3.9 I) that today's ring shows (I = C V f, and f moves 250 %/V).
.param ring_current=2.2m
.param held_current=0.1m
.param k=0.76
.param ring_r={1/(3.9*ring_current)}
.param ring_stall={k*vdd-ring_current*ring_r}

* sequence of the settling run
.param supply_ramp=100n
.param bypass_open=1.6u
.param ring_enable=1.608u

* supply step of the headroom run
.param step_high=0.735
.param step_low=0.665
.param step_at=2.5u
.param step_edge=100p

* held DCO
Vsupply_held vdd_held 0 {vdd}
Xheld vdd_held 0 0 rail_held dco_supply
Vmeter_held rail_held load_held 0
Iheld load_held 0 {held_current}

* running DCO, supply with the ac source
Vsupply_run vdd_run 0 dc {vdd} ac 1
Xrun vdd_run 0 0 rail_run dco_supply
Vmeter_run rail_run load_run 0
Bring_run load_run 0 i={max(v(load_run)-ring_stall, 0)/ring_r}

* running DCO with 0.5 mA more, for the output resistance
Vsupply_more vdd_more 0 {vdd}
Xmore vdd_more 0 0 rail_more dco_supply
Vmeter_more rail_more load_more 0
Bring_more load_more 0 i={max(v(load_more)-ring_stall, 0)/ring_r+0.5m}

* loop opened at the amplifier's feedback input, L/C break
Vsupply_open vdd_open 0 {vdd}
Xopen vdd_open 0 0 rail_open sense_open dco_supply_open
Lbreak rail_open sense_open 1G
Cinject sense_open inject 1
Vinject inject 0 dc 0 ac 1
Bring_open rail_open 0 i={max(v(rail_open)-ring_stall, 0)/ring_r}

* bring-up: supply ramp with bypass high, bypass opens, then the ring is enabled
Vsupply_start vdd_start 0 pwl(0 0 {supply_ramp} {vdd})
Vbypass_start bypass_src 0 pwl(0 0 {supply_ramp} {vdd} {bypass_open} {vdd} {bypass_open+20p} 0)
Rbypass_start bypass_src bypass_start {1k*rscale}
Xstart vdd_start 0 bypass_start rail_start dco_supply
Rstart_held rail_start 0 {k*vdd/held_current}
Venable_start enable_start 0 pwl(0 0 {ring_enable} 0 {ring_enable+20p} 1)
Bring_start rail_start 0 i={v(enable_start)*max(v(rail_start)-ring_stall, 0)/ring_r}

* supply step down across the whole range after the reference has settled high
Vsupply_step vdd_step 0 pwl(0 0 {supply_ramp} {step_high} {step_at} {step_high} {step_at+step_edge} {step_low})
Vbypass_step bypass_step_src 0 pwl(0 0 {supply_ramp} {step_high} {bypass_open} {step_high} {bypass_open+20p} 0)
Rbypass_step bypass_step_src bypass_step {1k*rscale}
Xstep vdd_step 0 bypass_step rail_step dco_supply
Rstep_held rail_step 0 {k*step_high/held_current}
Bring_step rail_step 0 i={max(v(rail_step)-k*step_high+ring_current*ring_r, 0)/ring_r}

.options sparse
.control
op
let rail_held = v(rail_held)
let rail_run = v(rail_run)
let held_load = i(vmeter_held)
let run_load = i(vmeter_run)
let supply_held = -i(vsupply_held)
let supply_run = -i(vsupply_run)
let rail_more = v(rail_more)
let more_load = i(vmeter_more)
print rail_held rail_run rail_more held_load run_load more_load supply_held supply_run

ac dec 40 1k 10G
wrdata ac_run.txt v(rail_run)
wrdata ac_open.txt v(rail_open) v(sense_open)

noise v(rail_run) vsupply_run dec 1 1e6 1e7
setplot noise1
let noise_1mhz = onoise_spectrum[0]
let noise_10mhz = onoise_spectrum[1]
print noise_1mhz noise_10mhz

tran 1n 4u 0 1n
wrdata tran_start.txt v(rail_start) v(xstart.ref)
wrdata tran_step.txt v(vdd_step) v(rail_step)
echo SIM_END
.endc
.end
