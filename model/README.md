# Loop model

The model runs the bang-bang loop one reference cycle at a time on many independent lanes at once, so that a sweep of start phases, factor pairs or gains is one numpy run. Every lane holds the DCO's phase since its last feedback edge, the filter's integral path I and the modulator's residue as the integers of the RTL (8.16 fine LSB), its gear and its divider modulus.

## One reference cycle

At each rising reference edge the phase error is taken from the nearest feedback edge (t_fb - t_ref, so positive means the feedback is late). The detector calls it early when the error plus Gaussian noise is below its offset. The filter acts on the decision of the previous edge, which is the one reference cycle of latency of the RTL: code = I + β·d and I ← I + α·d with d = -1 for early, both saturating, and the first-order modulator turns the code into the fine code for the next cycle. The DCO then runs for one reference period at the period of its band and fine code, with white and flicker frequency noise added, and the counter wraps at the modulus to give the feedback edges.

The DCO comes from a parameter set (`model/params.py`). In each band the period is a parabola through fine codes 0, 128 and 255, and supply and temperature scale the frequency by the ratios measured at two bands, linear in band between them. The noise is S_y(f) = white_fm + flicker_fm / f in fractional frequency.

The committed sets in `model/params/` measure all 128 bands (`make model-params`). The signoff bench measures only the bands nearest each factor and their neighbours, to stay within its CPU budget, and the model fills the other bands linearly in period, since the period of a capacitor bank is close to linear in its code. A band reached only by drift in the bench's relock run is such a filled band, so the bank's carries are not in that run.

## Service mode

`model/service.py` follows the RTL's sequencer, lock detector and factor switch. A factor change corrects the target's stored codes by the drift seen at the active factor (hops counted at the band-hop offset, scaled by N_active/N_target with the sequencer's rounded reciprocals), freezes the filter, and switches the codes and the divider's modulus on the fourth feedback edge after the request reaches the feedback domain. The filter takes the held codes on the rising edge after two falling-edge samples of the acknowledgement. Gears advance on frequency lock (exactly 128 feedback edges in each of the last two windows) and balance (64 decisions within ±16), after at least 64 cycles. Calibration locks each factor from its nearest band and stores I on the locking edge, and the band-hop offset comes from locking the first factor again in the neighbouring band.

## Figures

| figure | how it is made |
|---|---|
| random jitter by source | tracking at 4.0 GHz for 2^16 reference cycles after 4,096 to settle, phase error integrated from 100 kHz to 100 MHz (Welch, Hann, 2^14 points); one lane with all sources and one for each alone, and a noiseless lane for the dithering and limit cycle |
| tracking bandwidth | 0.5 ps sinusoidal reference modulation, one frequency a lane with the corner's own noise, the last fall of the jitter transfer through -3 dB |
| relock | all 30 ordered pairs, 20 start phases, calibrated at the corner's own point and then at each far end of supply and temperature, alone and together; time from the request to the edge after which the phase error stays within ±10 ps, without noise (a locked loop with noise leaves ±10 ps now and then by itself); a cycle slip, a drift past the last band or no settling within 2.5 µs is a failure |

Random jitter and phase noise are estimates from simulated sensitivities and device noise, because ngspice's devices are silent in transient. The DCO's coefficients come from charge kicks into `outp` in one transient (the timing shift per unit charge against the phase of the cycle) and from `.noise` with the ring held at 16 bias points of its cycle, each device's flicker noise taken as one slow source that follows the bias. The eight ring nodes are taken alike.

The drift state before a factor change is found quasi-statically: the loop is taken as settled at each small move of supply and temperature, it hops at a rail of I, and the offset is refined to the settled change. The loop does not track a fast drift, so this is the slow drift of service.
