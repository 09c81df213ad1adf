DCO supply regulator: loop gain, rejection, noise, DC error, bring-up and the supply step
* The DCO is not in this deck. Its load is a stand-in: while the DCO runs, a
* resistor to a stall voltage with the small-signal resistance 1/(3.9 I) that
* the ring on the raw supply shows at its 4.0 GHz code (I = C V f, and f moves
* 250 %/V); while it is held, the current it draws then. The runner sets both
* currents for the corner.
.include header.sp
.include cells.sp
.include supply_open.sp

.param ring_current=2.2m
.param held_current=1.82m
.param k=0.76
.param ring_r={1/(3.9*ring_current)}
.param ring_stall={k*vdd-ring_current*ring_r}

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
echo SIM_END
.endc
.end
