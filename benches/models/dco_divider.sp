* Behavioural DCO and divider for the loop's settling run
* The period is a straight line in the fine code, fitted to the preset runs of
* the transistor core at its band. The phase is counted in DCO cycles on node
* cycles. It stands at start (about minus the core's start-up and divider
* delay in cycles) until the enable rises with the divider out of reset, and
* the feedback rises each time the phase passes a multiple of n.
.subckt dco_divider en divrst fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 fb cycles
+ vdd=0.7 c0=128 p0=250p p1=-0.05p start=-1 n=16

* fine code from the logic's lines, less c0
Bcode code 0 V = (128*v(fine7) + 64*v(fine6) + 32*v(fine5) + 16*v(fine4)
+ + 8*v(fine3) + 4*v(fine2) + 2*v(fine1) + v(fine0)) / vdd - c0

* running with the enable high and the divider released
Brun run 0 V = 0.25 * (1 + tanh(40 * (v(en) / vdd - 0.5))) * (1 - tanh(40 * (v(divrst) / vdd - 0.5)))

* phase in cycles, 1 pF charged at one cycle a volt
Bphase 0 cycles I = 1p * v(run) / (p0 + p1 * v(code))
Cphase cycles 0 1p ic={start}

* feedback edge about 20 ps long at 4 GHz, none before the first n cycles
Bfb fb 0 V = vdd / 4 * (1 + tanh(64 * sin(2 * pi * v(cycles) / n))) * (1 + tanh(8 * (v(cycles) - n / 2)))
.ends dco_divider
