# Loop model

The model runs the bang-bang loop one reference cycle at a time on many independent lanes at once, so that a sweep of start phases, factor pairs or gains is one numpy run. Every lane holds the DCO's phase since its last feedback edge, the filter's integral path I and the modulator's residue as the integers of the RTL (8.16 fine LSB), its gear and its divider modulus.

## One reference cycle

At each rising reference edge the phase error (t_fb - t_ref, so positive means the feedback is late) is taken from the last feedback edge while fb is still high and from the next one once fb is low, because the detector samples fb's level. fb is high for half of the divide cycle at every factor but N = 9, where the swallowed cycle makes it 5/9 (`model/feedback.py`). The detector calls it early when the error plus Gaussian noise is below its offset. The filter acts on the decision of the previous edge, which is the one reference cycle of latency of the RTL: code = I + β·d and I ← I + α·d with d = -1 for early, both saturating, and the first-order modulator turns the code into the fine code for the next cycle. The DCO then runs for one reference period at the period of its band and fine code, with white and flicker frequency noise added, and the counter wraps at the modulus to give the feedback edges.

The DCO comes from a parameter set (`model/params.py`). In each band the period is a parabola through fine codes 0, 128 and 255. At the drift cases (below) the set holds the periods measured at that supply and temperature for the bands that relock uses, and the model takes them wherever the supply, temperature and band match a row. Anywhere else, supply and temperature scale the frequency by the ratios measured at two bands, linear in band between them, which serves the slow drift from the calibration point to a case. Along that path the gap between the ratios and the rows measured at the case grows in step with the drift, so the path ends on the measured periods without a jump that would read as a hop's error. The noise is S_y(f) = white_fm + flicker_fm / f in fractional frequency.

The committed sets in `model/params/` measure all 128 bands at the corner's own point (`make model-params`). The signoff bench measures only the bands nearest each factor and their neighbours, to stay within its CPU budget, and the model fills the other bands linearly in period, since the period of a capacitor bank is close to linear in its code. Both measure, at every drift case, the band that each factor sits in after the drift and its two neighbours (`drift_table` in `benches/dco_bands.py`), check with those rows which bands the factors reach and which bands a noiseless relock run visits, and measure any missing ones in a further pass. A relock lane that runs in a band not measured at its supply and temperature fails, so no relock figure rests on a filled band. The rows cost 2.5 to 6.6 CPU minutes a corner in the bench (155 rows at typical, whose nine drift cases are the most). A staircase that falls back to half its time step reads a period up to 0.6% differently, about 60 LSB, which is the spread between repeated runs of the same row.

The DCO's `vdd` pin is its own regulated rail (`dco_supply`, about 0.76 of the supply). In every block run of the model bench that pin sits on an ideal source at the rail that the regulator settles to with the DCO's current at its 4.0 GHz code as a DC load (`static_rail` in `benches/rail.py`, one `.op` of `dco_supply` a point). The codes, the enable and the gates on the DCO's outputs stay at the supply. We keep the regulator itself out of these runs because a staircase of codes behind it would time its response to each change of current rather than the ring. At each drift case the rail is the one settled at that supply and temperature, and the points keep the supply's name, so the drift ratios and rows, and the model's supply sensitivity with them, are per volt at the `vdd` pin through the regulator's DC ratio. The model thus takes a supply step or slope to the ring at once and at the full DC ratio, while the regulator's 1 ms reference filter turns a step into a slope. That is pessimistic for steps, and it stays so until the model takes the transfer measured on the running ring.

## Service mode

`model/service.py` follows the RTL's sequencer, lock detector and factor switch edge by edge, and a noiseless run agrees with the RTL on every edge (see "Agreement with the RTL" below). A factor change corrects the target's stored codes by the drift seen at the active factor (below) while the loop keeps running, freezes the filter at the request, and switches the codes and the divider's modulus on the fourth feedback edge after the request reaches the feedback domain. The filter takes the held codes on the rising edge after two falling-edge samples of the acknowledgement. The modulator keeps the fraction of the loaded code as its residue, and the fine code on the load edge is the loaded code's integer part.

Every reader of the lock detector sees its registers as they were before the edge. After a release the first window of 128 cycles starts two edges in, and a window's result is registered on the edge that ends it, so with a clean start the second window ends on edge 258 and gear 0 can advance on edge 259 at the earliest. The balance history holds the decision that the filter used on each update, which on the first update after a release is the late that the detector presents while the divider is held.

### Gears and the step-up

The filter has four gears, with (β, α) in fine LSB:

| gear | β | α | left by |
|---|---|---|---|
| 0 | 32 | 2 | advance, never a step-up |
| 1 | 4 | 1/16 | advance or step-up |
| 2 | 1 | 1/256 | advance or step-up |
| 3, tracking | 1/4 | 1/4096 | step-up |

Gear 0 is one constant pair (`GEAR0` in `model/loop.py`). A gear advances on the lock detector after at least 64 updates: frequency lock (exactly 128 feedback edges in each of the last two windows) and balance, which needs 64 decisions summing within ±16 with at least 8 reversals among them. The time-out counts updates and restarts only at a load, at a step-up out of tracking and at an advance into a gear not reached since the last load, so gears that trade places cannot hide a stall. It trips at 2048 updates outside tracking.

A supply slope keeps the sum away from balance. Following a slope s needs a decision bias of s/α, and at 4.0 GHz 100 mV/ms needs 1.35 in gear 2 at typical, more than gear 2 can give. So once the count reaches 1024 (`FOLLOW`) the loop is taken to be following a slope, and exact windows with at least 8 reversals are enough to advance. The sequencer's lock is balance in tracking, or following in any gear but 0 (`Service.settled`). In service a time-out after lock is no loss of lock, because the lock flag drops at the first inexact window. Before lock it fails the relock. `Service.locked` and `Service.lol` keep the sequencer's flag and the edges on which it raises LOL.

We chose 1024 because the latest advance in the runs that set the signed-off figures comes 605 updates after a new gear (supply steps at fast). Calibration reaches 303, the relock with noise 387 and the jitter run 586, so those figures do not change, and 1024 updates are left before the time-out. Advancing on reversals alone, in every gear, let gear 2 hand tracking an error it could not hold and raised the worst relock with noise to 1.65, 1.62 and 1.50 µs at typical, slow and fast (runs by hand, 2026-12-22, before the loop ran through the factor change's arithmetic).

The step-up counts equal decisions in a row among the filter's updates, and a reversal sets the count to 1. When the count reaches R (16, `STEP_UP`), the filter drops one gear on that edge, never past gear 0, and the update on that edge still uses the old gear. The count then restarts from 0, so another step-up needs R more one-sided decisions, and the dwell restarts too. A step-up wins over an advance on the same edge. A gear entered by a step-up or a load (close, factor change, band hop) is armed at once, and so is tracking when an advance enters it. Gears 1 and 2 entered by an advance are armed by a reversal on their update 3 or later (`ARM_DELAY` = 2), where update 1 is the first update in the new gear, on the edge after the advancing edge, and a reversal on update n means that the decision used there differs from the one used on update n - 1. A run of 64 (`STEP_UP_LONG`) steps up a gear that is not armed, counted across the advance, and in gear 1 the run is 128 (`STEP_UP_LONG_GEAR1`), because gear 1's pull-in after gear 0 can run one-sided for about 50 decisions. The count saturates at the longest of these runs, as the RTL's counter does.

We use the step-up because the ring's pushing is about 250 %/V at typical, so 1 mV moves the frequency by about 8 fine LSB, far beyond what the tracking gear's integrator can follow. A supply step shows up as a long one-sided run, and the faster gears take it up before the phase slips.

### Band hops and calibration

A band hop restarts the filter in gear min(gear, 1), so a pull-in in gear 0 stays in gear 0 and nothing restarts in gear 2 or tracking. The sequencer sees the rail in the registered I, one edge after the update that crossed it, and the filter still updates on that edge. The hop's I (the registered I moved by the offset) and gear are taken from before that update, which the load later overwrites. The hop's load keeps the step-up's count and its last decision, while every other load clears them. Only a hop taken in tracking with frequency lock refines the offset. The default offset is 0x87 LSB, as in the RTL's registers.

Calibration closes each factor in gear 0 from the fine search's code in its nearest band. A code outside the hop rails [32, 224) LSB is searched once more in the neighbouring band on that side (one band up below 32, one down from 224), if that band exists, and the loop closes with whichever code lies nearer 128, the first on a tie. I is stored on the locking edge. While the offset is not measured, the loop then moves to the neighbouring band on the side where I sits (up when I < 128 LSB or in band 0, never past 127) with I moved by the default offset. If that I lies in [16, 240) LSB and the loop locks there, the offset is the change of I. A lock is `Service.settled` (balanced in tracking, or following in any gear but 0), and it fails on a miscount, a gear time-out or I pinned at 0 or 255 LSB, and then the next factor is tried. With no factor in reach the default stays until the first hop in tracking refines it.

### Drift correction and the open run

The target's stored codes were taken at calibration, so the correction works in calibration LSB throughout. The drift at the active factor is its I now less its stored I, less its hops since calibration counted at the band step measured at calibration (the offset the sequencer stored then, not the one the lock detector has refined since). The relative fine step grows with f, so that drift scales by N_active/N_target with the sequencer's rounded reciprocals, and the target's I is brought back between the hop rails with whole bands at the same step. A correction of at most 2 LSB that moves no band relocks from gear 1.

That arithmetic is exact only if every band drifts by the same ratio, and it doesn't, because the band capacitors are ideal while the ring's own capacitance and drive drift. On the whole table at fast the band nearest 2.0 GHz and the one nearest 4.0 GHz drift 1.0 to 1.3% apart at the far ends, with opposite signs for supply and temperature, which is 100 to 150 LSB at N = 8. No correction from the active factor alone can know that share, so a coarse correction is measured at the landed code. The filter holds the landed code after the switch, and the sequencer compares the falling-edge count of feedback edges with the reference cycles since the load. A code e LSB off moves the feedback phase by N·s·e a cycle (s the LSB's period), so the count misses or gains an edge after j = T_ref/(2·N·s·e) cycles, when the phase has run half a reference period. The sequencer then moves I by C_N/(j + 2.5) toward the target, with C_N = 8·D/N and D = T_ref/16 in calibration LSB, taken from the stored codes of factors 8 and 16 (their band distance at the calibration band step less their I difference). The 2.5 (`OPEN_LEAD` less a half) stands for the cycles the phase has already run between the switching feedback edge and the start of the count, and for the count's sampling on the falling edge. With no slip in 80 cycles the code is within C_N/82.5 (47 to 70 LSB at N = 8 and 23 to 35 at N = 16 across the corners) and is kept. The loop then closes as calibration does, with the DCO and the counters held and released together on one reference edge, and restarts in gear 0 from the corrected code with the feedback edge on the reference edge.

While the loop is open, and through the close, the filter does not update, no hop is asked for, LOL is not raised and the lock detector's windows are held. The windows start afresh at the release and keep their record of exact windows, as they do across a switch, so gear 0 can advance as soon as it is balanced rather than after two new windows. Without factor 8 or 16 in the calibration memory there is no open run, and a coarse correction goes straight to gear 0.

## Figures

| figure | how it is made |
|---|---|
| random jitter by source | the loop in service (gears, lock detector and step-up) from lock in tracking at 4.0 GHz, 2^16 reference cycles after 4,096 to settle, phase error integrated from 100 kHz to 100 MHz (Welch, Hann, 2^14 points); one lane with all sources and one for each alone, and a noiseless lane for the dithering and limit cycle |
| `rj_supply_noise_ps` | the same run with 100 µV rms of white supply noise up to 100 MHz added to all sources, acting on the DCO through the measured pushing; the mean over each reference cycle weights the noise by sinc²(f·T_ref). It is an estimate for the datasheet's supply requirement, not a limit |
| `supply_step_mv` | the loop locked at 4.0 GHz with the corner's noise settles for 1,024 cycles, then the supply steps by 0.5, 1, 2, 3, 5 or 10 mV of either sign through the DCO's measured supply sensitivity; a step is held when for 8,000 cycles no window miscounts in any gear and the sequencer raises no LOL (`Service.lol`), the rule of the supply slope too (`figures.held_since`), so a gear time-out after lock does not count. The figure is the largest step held at both signs with every smaller step held too |
| `supply_step_swing_ps` | the peak of the phase error over those 8,000 cycles after a 1 mV step, the larger of the two signs, noise included |
| `supply_slope_mv_per_ms` | the loop locked at 4.0 GHz with the corner's noise settles for 1,024 cycles, then the supply ramps for 100 µs (25,000 cycles) at 3, 10, 30, 100, 300 or 1,000 mV/ms of either sign, acting on the DCO through the drift ratio of the band it is in, so a hop sees its new band's sensitivity. Each slope and sign runs three lanes with their own noise draws. A slope is held when on every lane no window miscounts and no LOL is raised over the ramp (`Service.lol`), hops allowed and counted (`supply_slope_hops`). The figure is the steepest slope held at both signs with every gentler one held too, 0 when 3 mV/ms fails, and `supply_slope_held_rise_N` and `_fall_N` give each slope |
| `supply_slope_phase_ps`, `supply_slope_dj_ps` | the worst \|t_fb − t_ref\| and the worst peak-to-peak of t_fb − t_ref over the ramps of the held slopes, noise included |
| tracking bandwidth | 0.5 ps sinusoidal reference modulation, one frequency a lane with the corner's own noise, the tracking gear held, the last fall of the jitter transfer through -3 dB |
| relock | all 30 ordered pairs, 20 start phases, calibrated at the corner's own point and then at each far end of supply and temperature, alone and together; time from the request to the edge after which the phase error stays within ±10 ps. It runs without noise and with the corner's own noise at seeds 1, 2 and 3, and the figures are the worst of the noisy runs; with noise the tracking loop stays within about 5 ps, so the window still marks the end of the relock. A cycle slip, a drift past the last band, a band not measured at the lane's supply and temperature, or no settling within 2.5 µs is a failure. `relock_same_max_ns` is the worst at the calibration's own conditions, `relock_drift_max_ns` the worst in the drift cases, `relock_failed_lanes` the failures of the 5,400 lanes (the worst seed), `relock_unmeasured_lanes` those that reached an unmeasured band, `relock_noiseless_max_ns` the noiseless worst, and `relock_max_ns` the worst of all, with a failure counted as 2.5 µs |
| landing | the code error of each relock lane where its loop closes for the pull-in (after the open run, or at the switch), in fine LSB at the lane's supply and temperature; `relock_landing_lsb_nN` is the worst at target factor N, `gear0_pull_in_lsb_nN` gear 0's slip-free pull-in there (`figures.pull_in`: every factor closed in gear 0 at its true code moved by ±20 to ±300 LSB in steps of 20, four start phases, the corner's noise, the largest magnitude that no lane at or below it slipped), and `relock_landing_share` the worst landing times 1.5 over the pull-in at its factor, which must stay below 1 |

The slopes run from what tracking follows at 4.0 GHz (about 8 mV/ms at α = 1/4096 LSB), through the range where gear 2 could neither follow nor balance (about 17 to 69 mV/ms), to a 10 mV load-step droop that recovers in 100 µs (100 mV/ms) and beyond. The ramp lasts 100 µs so that the gear time-out of 2,048 updates falls well inside it. At slow, 4.0 GHz already sits in band 0 at 0.665 V, and the ring's top frequency falls below 4.0 GHz about 20 mV lower, so a falling ramp of 300 mV/ms or more runs out of bands there whatever the loop does. Where a held ramp hops a band the phase is thrown out by up to a few hundred ps before the loop pulls it back, which `supply_slope_phase_ps` shows.

The drift state before a factor change is found quasi-statically: the loop is taken as settled at each small move of supply and temperature, it hops at a rail of I, and the offset is refined to the settled change. The loop does not track a fast drift, so this is the slow drift of service.

Random jitter and phase noise are estimates from simulated sensitivities and device noise, because ngspice's devices are silent in transient.

### DCO noise

The DCO's coefficients come from the ISF of three nodes and from device noise at bias points of the cycle. Charge kicks give the ISF, the timing shift of `outp` per unit charge against the phase of the cycle: 32 kicks into `outp` and 8 into each of the rails `vdd_ring` and `vss_ring`, each node in its own transient. Both the ISF and the noise peak at the ring's edges, and 16 kicks and bias points a cycle left the white FM 0.4 dB lower than 32 at typical. The rails are brought out as ports of a probe copy of the `dco` subcircuit. A rail holds far more charge than a ring node, so its kicks carry four times the charge (a step of about 12 mV at typical), and the bench fails if a kick moves its node by more than 5% of the rail or the edges by more than 5% of a cycle. In trial runs at typical the rails' ISF was nearly flat, about -45 s/C on `vdd_ring` and +28 s/C on `vss_ring` against peaks of ±290 s/C on `outp`, and kicks of one and of four times the charge gave the same rail ISF within 10%, the accuracy of the smaller kick.

`.noise` then runs with the eight ring nodes, the bank nodes that swing and both rails held at their transient values through noiseless 1 Ω resistors, at 32 bias points, and reads the noise current into `outp` and into each rail. We count coherently. A device's channel noise between two held nodes A and B enters A and leaves B, so its timing effect is (h_A - h_B) i. A device that carries one ring node's noise (its channel touches that node, or reaches it through a bank capacitor) is counted at `outp`, once for each of the eight ring nodes, with `outp`'s ISF and the rail's ISF read at that node's lag behind `outp`. We assume the eight nodes are alike, not that the rails' ISF repeats every eighth of a cycle. The bench prints how far the rails are from that symmetry (`dco_rail_isf_spread`, the rms spread of a rail's ISF over the eight lags against its own rms), which was 5% at typical and 6% at slow in the bench runs below. A device that touches no ring node (the header, the footer, their gate drivers) is one source shared by all stages and is counted once, with the ISFs of the nodes its current reaches. Where the direction of its current at two nodes is not set by its channel, the worse of the two is taken. White noise enters through the mean of h² S over the cycle and flicker noise, one slow source that follows the bias, through the mean of h √K.

Two parts are left out. The hold devices of stage 1 are off while the ring runs and have no copy at `outp`. The drivers of the band and fine lines act on every node through the banks' gates, and with the ring held their noise goes into the holds; they move the frequency by far less than the ring's own devices.

The regulator's own output noise is not yet a source of the model, and this is an open item. The DCO's `vdd` pin sits on an ideal source in every run here, so the white and flicker FM, the random jitter and the phase-noise plot hold only the DCO's own devices. The rail's noise is to come from `.noise` of `dco_supply` at the same bias points and enter as a source of its own, counted once.

A ring oscillator can't do better than the ideal ring, S_y = 14.66 kT/P (L = 7.33 kT/P (f0/Δf)²), with P the DCO's own power from the reference transient at the noise setting (the mean current drawn from the rail source times the rail) and T the corner's temperature. A white FM below it means a source was not counted, so the bench fails there (`model.noise.check_bound`). The bench prints the white and flicker FM, the power, the bound and the margin over it, L(1 MHz) of the free-running DCO at 4.0 GHz, the usual FoM (L - 20 log(f0/Δf) + 10 log(P / 1 mW), from that L) and the shares of the white FM from the ring nodes and from each rail.

The bound takes long-channel channel noise, S_id = 4kTγ·g_m with γ = 2/3, and counts the ring's own devices only. The kit's fin devices are noisier. The model bench prints `nmos_channel_gamma` from one `.noise` run of a single nmos_rvt (10 fins, L = 20 nm, 0.5 V gate, 0.35 V drain, the corner's models and temperature), which gave 0.99 at typical, 0.96 at slow (105 °C) and 1.04 at fast (0 °C) in runs by hand of `channel_gamma` (now in `benches/dco_noise.py`) on 2026-12-22. With the kit's γ the bound would sit 1.6 to 1.9 dB higher, above the white FM we count (0.59 to 0.75 dB over the long-channel bound on the regulated rail, table below). The phase noise and the random jitter are therefore estimates that may be optimistic by about 1 to 3 dB. That γ is of an nmos_rvt, while the ring's stages are now slvt at l = 40n, and we have not run their γ. The random jitter row keeps about six times its margin even so.

### Detector noise and offset

The detector's timing noise is the sampler's, from `.noise` across its integration window, added in power to that of the edges that set the sampling instant: the two reference buffer stages up to the sampler's clock and, on the fb side, the delay pair, the buffer and the pass gate and inverter of the complement side up to the sampler's inputs. Each edge is held at four bias points from where its output leaves the rail by a tenth of the supply to its mid-supply crossing, with the rest of the path held too. Its noise current S, integrated as charge over the edge, sqrt(Σ S Δt / 2), over the node's capacitance (from the rise of its admittance between 1 GHz and 1 THz) and its slope gives the shift of its crossing. A shift of one sampler input counts by that input's share of the two inputs' slopes.

The offset is the flip point at the detector's pins, bisected to 0.08 ps (the fb source from -60 to +20 ps in 10 steps) with the detector bench's own bisection, once after an early and once after a late decision, and is their mean. As in the loop and in the detector bench, fb reaches the detector through the program counter's last two stages. Each step is a short transient with the prior decision on the first reference edge and the test on the next, at a 0.5 ns period and a 2 ps step. The noise run is balanced at the source delay of the flip.

The committed parameter sets (`make model-params` at commit 002d869, full band table, schematic, 2026-12-23) and the model bench at slow with doubled wires (`signoff sim signoff/bbpll.toml model --corner slow` at 89f5bb9, the same benches and circuits) gave these figures, with the DCO on an ideal source at the regulator's settled rail:

| figure | typical | slow | fast | slow, wire 2 |
|---|---|---|---|---|
| rail at the corner's supply and temperature (V) | 0.531 | 0.505 | 0.557 | 0.505 |
| white FM (1/Hz) | 3.57e-17 | 7.39e-17 | 2.13e-17 | 7.14e-17 |
| ideal ring's bound, 14.66 kT/P (1/Hz) | 3.11e-17 | 6.23e-17 | 1.80e-17 | 6.24e-17 |
| margin over the bound (dB) | 0.60 | 0.74 | 0.73 | 0.59 |
| DCO power from its rail at the noise setting (mW) | 1.94 | 1.23 | 3.07 | 1.23 |
| free-running L(1 MHz) at 4.0 GHz (dBc/Hz) | -95.0 | -92.0 | -97.2 | -92.2 |
| FoM at 1 MHz (dB) | -164.2 | -163.2 | -164.4 | -163.3 |
| share of the white FM from the ring's rails (%) | 8.1 | 7.0 | 6.9 | 7.3 |
| detector noise, sampler and edges (ps) | 0.086, 0.087 | 0.134, 0.140 | 0.053, 0.064 | 0.146, 0.148 |
| detector offset (ps) | 1.58 | 0.68 | 1.22 | 0.81 |

On the supply before the rail (the sets of 2026-12-21) the DCO drew 2.12, 1.27 and 3.38 mW at typical, slow and fast and its white FM sat 0.34, 0.11 and 0.39 dB over the bound. On the rail the ring draws more current from a lower voltage, so its power fell by 3 to 9% and its white FM rose by 16 to 19%.

## Choice of gear 0 and R

`make model-gear0` runs the relock figure over a grid of gear 0 (β from 24 to 56 LSB in steps of 8, α from 1.5 to 4.5 LSB in steps of 0.5) with the committed parameter sets, and `make model-step-up` runs a set of R against the supply step, the random jitter and the relock. We look for a point whose neighbours one step away in β and in α also relock every lane at every corner, within 0.5 µs at the calibration's own conditions and 1.5 µs in the drift cases. The chosen point must also hold a 3 mV supply step at every corner with random jitter within 1.5 ps at slow.

The arming delay comes from the advance out of gear 0. Its last update still uses gear 0's β, so the phase is thrown up to about 30 ps away, and gear 1 needs about 50 one-sided decisions to walk it back. If the turn of gear 0's limit cycle on the edge after the advance armed the step-up, the loop would go back to gear 0 after R decisions, and some lanes would repeat this for the whole 2.5 µs window. With the reversals of a gear's first two updates ignored this no longer happens. The run that steps up a gear that is not armed is a safety net for a gear that never reverses, for example tracking entered off balance during a drift, or a supply step that comes on the advancing edge. The logic bench needs it at 64 in tracking (at 96 and 128 its temperature sweep slipped), while a run of 64 in gear 1 cuts some of the pull-ins after gear 0 short, which left two of 5,400 lanes failing in the model bench at typical. So gear 1 has its own run of 128.

With that rule, `make model-gear0` on the committed sets gave (failing lanes / worst at the calibration's own conditions / worst in the drift cases, in ns, at typical, slow and fast):

| β0 (LSB) | α0 = 1.5 | α0 = 2 | α0 = 2.5 | α0 = 3 |
|---|---|---|---|---|
| 24 | 0/52/1580, 0/48/1524, 0/48/1796 | 0/52/1328, 0/212/1308, 0/48/1328 | 0/52/1176, 0/268/1096, 0/48/1156 | 0/52/1044, 0/268/1148, 0/48/1180 |
| 32 | 0/52/1416, 0/52/1048, 0/48/1296 | **0/52/1136, 0/268/1028, 0/48/1320** | 0/52/1044, 0/136/940, 0/48/1144 | 0/56/1484, 0/52/1176, 0/48/1020 |
| 40 | 0/52/1532, 0/280/1620, 0/48/1592 | 0/52/1476, 0/260/948, 0/48/908 | 0/52/1244, 0/52/892, 0/48/928 | 0/52/1388, 0/52/1540, 0/48/1112 |

The grid runs β0 from 24 to 56 LSB and α0 from 1.5 to 4.5 LSB; beyond α0 = 3 or β0 = 40 lanes start to fail. (32, 2) and (32, 2.5) are the points whose four neighbours also meet the targets at every corner, and we use (32, 2), whose neighbourhood has the lower worst drift relock. Before gear 1 had its own run, the same sweep with a run of 64 everywhere had no such point ((40, 2) took 1.90 µs at typical and (32, 1.5) 1.60 µs at fast), and with the first arming rule, a reversal from update 1 on, no point of the grid relocked every lane for R = 16, 24 or 32.

That table was made before the drift correction gained its open run and tracking its arming at once, and without noise. After both, `make model-gear0` on the sets of 2026-12-22 gave 0/52/960, 0/284/932 and 0/48/1032 at (32, 2), and its plateau holds (32, 2) and (40, 2), whose four neighbours also pass. (32, 2) is chosen again, by the same rule. Beyond α0 = 3 lanes fail at every β0, as before.

After the sequencer gained its multiplier and the loop kept running through a factor change's arithmetic, `make model-gear0` was run again on the committed sets on 2026-12-23, on the model of commit 8eaf25f (noiseless relock, 20.4 CPU minutes on four processes). It gave 0/0/1008, 0/336/988 and 0/0/1084 at (32, 2) and 0/0/1164, 0/212/1016 and 0/0/1084 at (40, 2). The plateau still holds those two points, and (32, 2) is chosen again by the same rule. No point beyond α0 = 3 passes. At α0 = 3.5 lanes fail from β0 = 32 up, and at β0 = 24 the drift relock takes 1.92 to 2.07 µs.

With gear 0 at (32, 2), `make model-step-up MODEL_ARGS="--runs 12 16 24"` gave:

| R | supply step, typical / slow / fast (mV) | swing of 1 mV at typical (ps) | rj at slow (ps) | rj with 100 µV of supply noise at slow (ps) | failing relock lanes | worst drift relock (ns) |
|---|---|---|---|---|---|---|
| 12 | 3 / 5 / 3 | 306 | 0.882 | 2.68 | 0 / 0 / 0 | 1304 |
| 16 | 3 / 3 / 3 | 435 | 0.783 | 2.58 | 0 / 0 / 0 | 1320 |
| 24 | 2 / 3 / 2 | 643 | 0.749 | 2.84 | 0 / 0 / 0 | 1136 |

R = 24 holds only 2 mV at typical and fast, and R = 12 raises the random jitter at slow by 13%, so we use R = 16. With `make model-supply-seeds` (seeds 1 to 10, both signs, so 20 lanes a step at each corner) the supply steps slipped in these lanes:

| corner | 0.5 mV | 1 mV | 2 mV | 3 mV | 5 mV | 10 mV | held step by seed (mV) |
|---|---|---|---|---|---|---|---|
| typical | 0 | 0 | 0 | 0 | 17 | 20 | 3 at every seed |
| slow | 0 | 0 | 0 | 1 | 17 | 20 | 2 at seed 5, else 3 |
| fast | 0 | 0 | 0 | 1 | 18 | 20 | 2 at seed 6, else 3 |

So a 3 mV step is held at typical, and slips in one lane of 20 at slow and at fast. The default seed of the figure (13) holds 3 mV at every corner. The step-up climbs one gear for every 16 one-sided decisions, and gears 2 and 1 do little against the 24 LSB of a 3 mV step, so the phase runs for about 48 cycles before gear 0 takes it up. These figures are the ones the choice was made on, not a held-out check.

## Choice of the drift correction

We chose the correction with the model on the committed whole-table sets, by the landing error against gear 0's slip-free pull-in and by the relock with the corner's noise. Before, the sequencer counted the active factor's hops at the band-hop offset refined during the drift, while the target's codes were stored at calibration. At fast the change from 16 to 8 after 0.735 V and 105 °C then landed 210 LSB from the target's true code (the refined offset was 43.6 LSB, the calibration's band step 71.3), and the worst landings were 146 and 120 LSB at typical and slow. These and the trial figures in the first four rows below come from runs of the model by hand on the sets of 2026-12-21, which had no rows measured at the drift cases, and whose scripts were not kept. The last two rows are `make model-relock` on the sets of 2026-12-22, which have them (worst of seeds 1 to 3).

| correction | worst landing, typical / slow / fast (LSB) | worst relock with noise, typical / slow / fast (ns) |
|---|---|---|
| arithmetic, hops at the refined offset | 146 / 120 / 210 | not run |
| arithmetic in calibration units, the old arming of tracking | 146 / 120 / 128 | 1924 / 2096 / 1764 |
| open run with the windows restarted at the close | not kept | 1724 / 1612 / 1752 (noiseless) |
| open run with a count of 128 cycles, windows held, tracking armed at once | 45 / 32 / 56 | 1384 / 1220 / 1348 (seeds 0 to 5) |
| arithmetic in calibration units, tracking armed at once (`--arithmetic-only`) | 117 / 170 / 122 | 924 / 1520 / 916 |
| open run timed to the first slip (chosen) | 59 / 54 / 58 | 1156 / 984 / 1084 |
| the same with the sequencer's multiplier, the loop running through it | 59 / 54 / 58 | 1156 / 1076 / 1132 |

Arithmetic in calibration units lands within gear 0's pull-in at fast and typical but not at slow, where 170 LSB at N = 8 meets a pull-in of 100, and the slips there take the worst relock to 1.52 µs. At fast and typical it relocks the fastest, but it leaves little margin, and the measured rows at the drift cases moved its landings by up to 50 LSB against the two-band drift. A count over a fixed window resolves ±0.5 count, 30 to 45 LSB at N = 8, and costs 128 cycles on every coarse change. Restarting the windows at the close made gear 0 wait for two new windows (over 1 µs) in every open-run lane. Timing the first slip resolves a large error best, where it is needed, and a small one ends the run at 80 cycles with the code already within the bound above. So we use it, with the windows held.

The last row is `make model-relock` after the sequencer gained its four-cycle multiplier, which moves the request eight edges later and the open run's close five, with the loop running through the arithmetic (2026-12-22). With noise the worst relock at the calibration's own conditions is 0, 336 and 0 ns at typical, slow and fast (seeds 1 to 3), no lane fails, and the landings are unchanged. The gear-0 sweep was repeated after this change (see "Choice of gear 0 and R").

The tracking gear's arming came out of the same runs. With the corner's noise, a gear 2 that advances with a decision bias near the 1/4 that balance allows leaves tracking a frequency error it can't hold, and tracking entered unarmed ran one-sided for 64 decisions before stepping up, which took the phase 10 to 13 ps out at slow and typical and set the worst relock at 1.7 to 2.1 µs. Armed at once, it steps up after 16 decisions. The random jitter of the trial runs did not move (0.806 against 0.798 ps at slow, 0.565 against 0.562 at typical) and the supply step stayed at 3 mV at every corner.

## Agreement with the RTL

The mirror test runs the RTL in cocotb and the model side by side without noise, from the same state at a release, and compares I, gear and band on every edge. Its first case runs through drift, a factor change, a band hop and a supply step with step-ups. With the model's defaults equal to the RTL's (gear 0 at (32, 2), R = 16, arming delay 2, unarmed runs of 64 and of 128 in gear 1, tracking armed at once), all 98,830 edges agreed, including the hop and the three step-ups after the supply step. That case moves its temperature so that the target factor sits 8 LSB above the low rail in its band, because whether a band puts it there at the corner's own temperature depends on the band table (`tests/test_model_mirror.py`). The second case runs on the fast whole-table set: calibration, a drift to 0.735 V and 105 °C at factor 16 with nine hops, then the change to factor 8, whose open run slips after 36 cycles and closes in band 102 with I at 76.4 LSB. All 50,648 edges agreed (`pytest tests/test_model_mirror.py`, 2026-12-22, with the multiplier and the running loop below), and both cases agree on every edge again with the rule of following a slope (same test, same day). The model's open run follows the RTL's timing: the count that shows a slip reaches the sequencer two edges later, the corrected code is loaded one edge before the release, and the release comes ten edges after that count (two for the count, four for the multiplier, one to apply the move, then hold, close and release), one more for each band that the normalisation moves. The request of a factor change reaches the feedback domain 13 edges after the sequencer sees the new factor: drift, scale, four edges of the multiplier for the correction, the correction, four more for the open run's scale, normalisation and the request register. The loop keeps running through that arithmetic and is frozen only from the request register to the load, as the model's `request(..., runs=True)` has it. The sequencer has one multiplier, which takes four bits of its 16-bit operand a cycle, because a whole 40 by 16 array took about a quarter of the logic's cells (generic Yosys synthesis) and detailed routing is the flow's largest cost. A switch whose third and fourth feedback edges fall in one reference cycle switches on the fourth, as the feedback domain does. The bench places a feedback edge that lies within half a picosecond of a reference edge on its own side of it, since its edges land on whole picoseconds and the RTL would otherwise take the two as simultaneous.
