* Program counter, P from 2 to 9
.subckt program_counter vdd vss clk rst p3 p2 p1 p0 load fb

* We count each half of the fb period separately. A 3-bit counter is loaded with
* K = P/2 (p3 p2 p1) and counts down to 1, and fbq toggles at that terminal count.
* For odd P the fb-low half runs on to 0 for one extra period. The counter is
* stored inverted (c = NOT count, cb = count), and only K up to 4 is decoded,
* which covers P from 2 to 9.

* The counters take P whole on the clock edge that starts an fb period. A latch
* holds P through the period, so the reload at the falling fb edge and the odd-P
* decode of the low half read the same P as the rising edge did, and a P that
* the logic presents just after a rising fb edge waits for the next one.

* For odd P the output stage also holds fb high for half a clock period after fbq
* falls, through a latch that is open while the clock is low. Both halves are then
* K + 1/2 clock periods (2K + 1 ring periods), and the rising edge, which the loop
* locks on, comes straight from fbq as for even P. The counter's own gates read
* fb_inner, which comes before that delay.

* In reset the prescaler holds the clock low, and the count is forced to 0 and fbq
* to 1. The node first stays high until the next clock edge, and while it does the
* fb flop holds instead of toggling and load is asserted. The edge that ends the
* reset therefore loads K and S with fb staying high, which is the state just after
* a rising fb edge, so the next rising fb edge comes P clock periods (N ring
* periods) later. fb is high throughout the reset, and the latch, open while the
* clock is held low, holds fbq_late high as well.

* reset
Nrsbp rstb rst vdd vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ 1 fin, four small gates
Nrsbn rstb rst vss vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as above
Nrs2 c2 rstb vdd vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ 1 fin, c2 floats while the clock is low
Nrs1 c1 rstb vdd vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as above
Nrsf fbq rstb vdd vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as above
Nfsp first rstb vdd vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ 1 fin, first has the whole reset to charge
Nfsn first clk vss vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ 1 fin, slow on purpose: first must fall after the flops have taken the edge
Nfsbp first_b first vdd vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ 1 fin, drives four gates
Nfsbn first_b first vss vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as above

* P latch, open while load is high and the clock is low
* That is the last clock-low phase of the fb-low half. It closes on the clock edge
* that starts the period, before fb rises, so the logic may change P from the fb
* edge on.
Nldbp loadb load vdd vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ 1 fin, one NOR input
Nldbn loadb load vss vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as above
Nopa openu loadb vdd vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ 2 fins, two PMOS in series
Nopb open clk openu vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
Nona open loadb vss vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ 1 fin, the clock's rising edge closes the latch
Nonb open clk vss vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as above
Nobp openb open vdd vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ 2 fins, drives four transmission gates and keepers
Nobn openb open vss vss nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
* bit 3
Nk3gn p3 open k3 vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ 1 fin, the pin's line has the whole phase
Nk3gp p3 openb k3 vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as above
Nk3ip k3b k3 vdd vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ 1 fin, k3 also drives x2
Nk3in k3b k3 vss vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as above
Nk3fpa k3u k3b vdd vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ 1 fin, keeper off while the latch is open
Nk3fpb k3 open k3u vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as above
Nk3fnb k3 openb k3d vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as above
Nk3fna k3d k3b vss vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as above
* bit 2
Nk2gn p2 open k2 vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as bit 3
Nk2gp p2 openb k2 vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as bit 3
Nk2ip k2b k2 vdd vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as bit 3
Nk2in k2b k2 vss vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as bit 3
Nk2fpa k2u k2b vdd vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as bit 3
Nk2fpb k2 open k2u vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as bit 3
Nk2fnb k2 openb k2d vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as bit 3
Nk2fna k2d k2b vss vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as bit 3
* bit 1
Nk1gn p1 open k1 vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as bit 3
Nk1gp p1 openb k1 vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as bit 3
Nk1ip k1b k1 vdd vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as bit 3
Nk1in k1b k1 vss vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as bit 3
Nk1fpa k1u k1b vdd vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as bit 3
Nk1fpb k1 open k1u vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as bit 3
Nk1fnb k1 openb k1d vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as bit 3
Nk1fna k1d k1b vss vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as bit 3
* bit 0
Nk0gn p0 open k0 vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as bit 3
Nk0gp p0 openb k0 vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as bit 3
Nk0ip k0b k0 vdd vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as bit 3
Nk0in k0b k0 vss vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as bit 3
Nk0fpa k0u k0b vdd vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as bit 3
Nk0fpb k0 open k0u vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as bit 3
Nk0fnb k0 openb k0d vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as bit 3
Nk0fna k0d k0b vss vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as bit 3

* odd, p0 again through a flop on the clock edge that closes the latch
* The terminal count of the fb-low half reads odd in the very phase in which the
* latch is open, so it must not see the new P before the period ends.
Nodpa odu k0b vdd vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ 2 fins, TSPC as the count flops
Nodpk odx clk odu vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
Nodn odx k0b vss vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ 1 fin, k0b only moves while the clock is low
Nodyp ody clk vdd vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ 2 fins, as the count flops
Nodyn ody odx odyb vss nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
Nodyk odyb clk vss vss nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
Nodqp odd ody vdd vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
Nodqn odd ody odc vss nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
Nodqk odc clk vss vss nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above

* bit 2, count 4 only right after a load
Nx2pa x2u term vdd vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ 2 fins, NAND stage with the clock in series
Nx2pb x2u k3 vdd vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
Nx2pk x2 clk x2u vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
Nx2na x2 term x2s vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ 1 fin, x2 has the clock-high phase to fall
Nx2nb x2s k3 vss vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as above
Nf2pk f2y clk vdd vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ 2 fins, the count flops run at 4 GHz at most
Nf2na f2y x2 f2b vss nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
Nf2nk f2b clk vss vss nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
Nf2pq c2 f2y vdd vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
Nf2nq c2 f2y f2c vss nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
Nf2nk2 f2c clk vss vss nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above

* bit 1, next count = cb2 + cb1 cb0 + term k2
Nx1pa x1a cb2 vdd vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ 2 fins, four PMOS deep including the clock
Nx1pb x1b cb1 x1a vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
Nx1pc x1b cb0 x1a vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
Nx1pd x1c term x1b vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
Nx1pe x1c k2 x1b vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
Nx1pk x1 clk x1c vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
Nx1na x1 cb2 vss vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ 1 fin, pull-downs are at most two deep
Nx1nb x1 cb1 x1m vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as above
Nx1nc x1m cb0 vss vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as above
Nx1nd x1 term x1k vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as above
Nx1ne x1k k2 vss vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as above
Nf1pk f1y clk vdd vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ 2 fins, as the bit 2 flop
Nf1na f1y x1 f1b vss nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ 2 fins, as the bit 2 flop
Nf1nk f1b clk vss vss nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ 2 fins, as the bit 2 flop
Nf1pq c1 f1y vdd vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ 2 fins, as the bit 2 flop
Nf1nq c1 f1y f1c vss nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ 2 fins, as the bit 2 flop
Nf1nk2 f1c clk vss vss nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ 2 fins, as the bit 2 flop

* bit 0, next count = cb2 + cb1 c0 + term k1
Nx0pa x0a cb2 vdd vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ same stack as bit 1
Nx0pb x0b cb1 x0a vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
Nx0pc x0b c0 x0a vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
Nx0pd x0c term x0b vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
Nx0pe x0c k1 x0b vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
Nx0pk x0 clk x0c vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
Nx0na x0 cb2 vss vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ 1 fin, like the other pull-downs of this count logic
Nx0nb x0 cb1 x0m vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ 1 fin, like the other pull-downs of this count logic
Nx0nc x0m c0 vss vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ c0 only moves after f0y has fallen, so no hold race
Nx0nd x0 term x0k vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as above
Nx0ne x0k k1 vss vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as above
Nf0pk f0y clk vdd vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ 2 fins, as the bit 2 flop
Nf0na f0y x0 f0b vss nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ 2 fins, as the bit 2 flop
Nf0nk f0b clk vss vss nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ 2 fins, as the bit 2 flop
Nf0pq c0 f0y vdd vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ 2 fins, as the bit 2 flop
Nf0nq c0 f0y f0c vss nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ 2 fins, as the bit 2 flop
Nf0nk2 f0c clk vss vss nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ 2 fins, as the bit 2 flop

* count
Ncb2p cb2 c2 vdd vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ 1 fin to keep the dynamic c2 lightly loaded
Ncb2n cb2 c2 vss vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as above
Ncb1p cb1 c1 vdd vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ 1 fin to keep the dynamic c1 lightly loaded
Ncb1n cb1 c1 vss vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as above
Ncb0p cb0 c0 vdd vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ 1 fin to keep the dynamic c0 lightly loaded
Ncb0n cb0 c0 vss vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as above

* terminal count, 1, or 0 in the fb-low half of an odd P
Ntmpa tma cb2 vdd vdd pmos_rvt l=20n nfin=3 aseo=3.564e-15 adeo=3.564e-15 pseo=2.5e-07 pdeo=2.5e-07  $ 3 fins, three PMOS in series and term feeds five gates
Ntmpb tmb cb1 tma vdd pmos_rvt l=20n nfin=3 aseo=3.564e-15 adeo=3.564e-15 pseo=2.5e-07 pdeo=2.5e-07  $ as above
Ntmpc term cb0 tmb vdd pmos_rvt l=20n nfin=3 aseo=3.564e-15 adeo=3.564e-15 pseo=2.5e-07 pdeo=2.5e-07  $ as above
Ntmpd term odd tmb vdd pmos_rvt l=20n nfin=3 aseo=3.564e-15 adeo=3.564e-15 pseo=2.5e-07 pdeo=2.5e-07  $ as above
Ntmpe term fbn tmb vdd pmos_rvt l=20n nfin=3 aseo=3.564e-15 adeo=3.564e-15 pseo=2.5e-07 pdeo=2.5e-07  $ as above
Ntmna term cb2 vss vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ 1 fin, single pull-downs
Ntmnb term cb1 vss vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as above
Ntmnc term cb0 tmm vss nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ 2 fins, three NMOS in series
Ntmnd tmm odd tmk vss nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
Ntmne tmk fbn vss vss nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
Ntbp termb term vdd vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ 1 fin, feeds the fb flop and the load gate only
Ntbn termb term vss vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as above

* fb flop, toggles at the terminal count
Nxfpa xfa fb_inner vdd vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ 2 fins, three PMOS deep including the clock
Nxfpr xfa first_b vdd vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ holds xf high until the first edge
Nxfpb xfa term vdd vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
Nxfpc xfb fbn xfa vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
Nxfpd xfb termb xfa vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
Nxfpk xf clk xfb vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
Nxfna xf fb_inner xfm vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ 1 fin, two deep
Nxfnb xfm term xff vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as above
Nxfnr xff first_b vss vss nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ 2 fins, cuts the fb-and-term branch until the first edge
Nxfnc xf fbn xfk vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as above
Nxfnd xfk termb vss vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as above
Nffpk ffy clk vdd vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ 2 fins, fbq sets the fb edge
Nffna ffy xf ffb vss nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
Nffnk ffb clk vss vss nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
Nffpq fbq ffy vdd vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
Nffnq fbq ffy ffc vss nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
Nffnk2 ffc clk vss vss nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
Nfbnp fbn fbq vdd vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ 1 fin to keep the dynamic fbq lightly loaded
Nfbnn fbn fbq vss vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as above
Nfip fb_inner fbn vdd vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ 2 fins, drives the toggle and load gates and the latch, under half of fb's load
Nfin fb_inner fbn vss vss nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above

* fbq_late, latch open while the clock is low
* fbq only moves after a rising clock edge, so each of its edges reaches fbq_late
* on the next falling one, a ring period later.
Nlbpd late_bu fb_inner vdd vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ 2 fins, two PMOS in series time the falling fbq_late
Nlbpk late_b clk late_bu vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
Nlbn late_b fb_inner vss vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ 1 fin, late_b has the clock-high phase to fall
Nlqpd late_u late_b vdd vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ 1 fin, fb is already high when fbq_late rises
Nlqpk fbq_late clk late_u vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as above
Nlqn fbq_late late_b vss vss nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ 2 fins, the falling fbq_late sets fb's falling edge for odd P

* output stage, fb = fbq + odd fbq_late
* fbq's PMOS is placed at the supply. When fbq falls while fbq_late still holds fb
* high, the node between the stacks then charges from the supply and shares no
* charge with fb_out_b.
Nfopa fb_out_u fbq vdd vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ 2 fins, in series with the pair below
Nfopb fb_out_b odd fb_out_u vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ 1 fin, keeps fb_out_b as light as the fbn node was for the rising edge
Nfopc fb_out_b fbq_late fb_out_u vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as above
Nfona fb_out_b fbq vss vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ 1 fin, as the fbn inverter, so the rising fb edge keeps its timing
Nfonb fb_out_b odd fb_out_m vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ 1 fin, only holds fb high, odd at the output to cut the stack off for even P
Nfonc fb_out_m fbq_late vss vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as above
Nfbp fb fb_out_b vdd vdd pmos_rvt l=20n nfin=3 aseo=3.564e-15 adeo=3.564e-15 pseo=2.5e-07 pdeo=2.5e-07  $ 3 fins, drives the detector
Nfbn fb fb_out_b vss vss nmos_rvt l=20n nfin=3 aseo=3.564e-15 adeo=3.564e-15 pseo=2.5e-07 pdeo=2.5e-07  $ as above

* swallow load, at the end of the fb-low half
Nldpa lds termb vdd vdd pmos_rvt l=20n nfin=3 aseo=3.564e-15 adeo=3.564e-15 pseo=2.5e-07 pdeo=2.5e-07  $ 3 fins, two PMOS in series, load goes to the swallow counter
Nldpb load fb_inner lds vdd pmos_rvt l=20n nfin=3 aseo=3.564e-15 adeo=3.564e-15 pseo=2.5e-07 pdeo=2.5e-07  $ as above
Nldpr load first_b lds vdd pmos_rvt l=20n nfin=3 aseo=3.564e-15 adeo=3.564e-15 pseo=2.5e-07 pdeo=2.5e-07  $ asserts load until the first edge
Nldna load termb vss vss nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ 2 fins, single pull-downs
Nldnb load fb_inner ldf vss nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
Nldnr ldf first_b vss vss nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above

* wire loads
Cwx2u x2u vss {0.15f*wire*cscale}
Cwx2 x2 vss {0.15f*wire*cscale}
Cwx2s x2s vss {0.15f*wire*cscale}
Cwf2y f2y vss {0.15f*wire*cscale}
Cwf2b f2b vss {0.15f*wire*cscale}
Cwf2c f2c vss {0.15f*wire*cscale}
Cwc2 c2 vss {0.15f*wire*cscale}
Cwx1a x1a vss {0.15f*wire*cscale}
Cwx1b x1b vss {0.15f*wire*cscale}
Cwx1c x1c vss {0.15f*wire*cscale}
Cwx1 x1 vss {0.15f*wire*cscale}
Cwx1m x1m vss {0.15f*wire*cscale}
Cwx1k x1k vss {0.15f*wire*cscale}
Cwf1y f1y vss {0.15f*wire*cscale}
Cwf1b f1b vss {0.15f*wire*cscale}
Cwf1c f1c vss {0.15f*wire*cscale}
Cwc1 c1 vss {0.15f*wire*cscale}
Cwx0a x0a vss {0.15f*wire*cscale}
Cwx0b x0b vss {0.15f*wire*cscale}
Cwx0c x0c vss {0.15f*wire*cscale}
Cwx0 x0 vss {0.15f*wire*cscale}
Cwx0m x0m vss {0.15f*wire*cscale}
Cwx0k x0k vss {0.15f*wire*cscale}
Cwf0y f0y vss {0.15f*wire*cscale}
Cwf0b f0b vss {0.15f*wire*cscale}
Cwf0c f0c vss {0.15f*wire*cscale}
Cwc0 c0 vss {0.15f*wire*cscale}
Cwcb2 cb2 vss {0.15f*wire*cscale}
Cwcb1 cb1 vss {0.15f*wire*cscale}
Cwcb0 cb0 vss {0.15f*wire*cscale}
Cwtma tma vss {0.15f*wire*cscale}
Cwtmb tmb vss {0.15f*wire*cscale}
Cwterm term vss {0.15f*wire*cscale}
Cwtmm tmm vss {0.15f*wire*cscale}
Cwtmk tmk vss {0.15f*wire*cscale}
Cwtermb termb vss {0.15f*wire*cscale}
Cwxfa xfa vss {0.15f*wire*cscale}
Cwxfb xfb vss {0.15f*wire*cscale}
Cwxf xf vss {0.15f*wire*cscale}
Cwxfm xfm vss {0.15f*wire*cscale}
Cwxfk xfk vss {0.15f*wire*cscale}
Cwffy ffy vss {0.15f*wire*cscale}
Cwffb ffb vss {0.15f*wire*cscale}
Cwffc ffc vss {0.15f*wire*cscale}
Cwfbq fbq vss {0.15f*wire*cscale}
Cwfbn fbn vss {0.15f*wire*cscale}
Cwfb_inner fb_inner vss {0.15f*wire*cscale}
Cwlate_bu late_bu vss {0.15f*wire*cscale}
Cwlate_b late_b vss {0.15f*wire*cscale}
Cwlate_u late_u vss {0.15f*wire*cscale}
Cwfbq_late fbq_late vss {0.15f*wire*cscale}
Cwfb_out_u fb_out_u vss {0.15f*wire*cscale}
Cwfb_out_b fb_out_b vss {0.15f*wire*cscale}
Cwfb_out_m fb_out_m vss {0.15f*wire*cscale}
Cwlds lds vss {0.15f*wire*cscale}
Cwxff xff vss {0.15f*wire*cscale}
Cwldf ldf vss {0.15f*wire*cscale}
Cwrstb rstb vss {0.15f*wire*cscale}
Cwfirst first vss {0.15f*wire*cscale}
Cwfirst_b first_b vss {0.15f*wire*cscale}
Cwloadb loadb vss {0.15f*wire*cscale}
Cwopenu openu vss {0.15f*wire*cscale}
Cwopen open vss {0.15f*wire*cscale}
Cwopenb openb vss {0.15f*wire*cscale}
Cwk3 k3 vss {0.15f*wire*cscale}
Cwk3b k3b vss {0.15f*wire*cscale}
Cwk3u k3u vss {0.15f*wire*cscale}
Cwk3d k3d vss {0.15f*wire*cscale}
Cwk2 k2 vss {0.15f*wire*cscale}
Cwk2b k2b vss {0.15f*wire*cscale}
Cwk2u k2u vss {0.15f*wire*cscale}
Cwk2d k2d vss {0.15f*wire*cscale}
Cwk1 k1 vss {0.15f*wire*cscale}
Cwk1b k1b vss {0.15f*wire*cscale}
Cwk1u k1u vss {0.15f*wire*cscale}
Cwk1d k1d vss {0.15f*wire*cscale}
Cwk0 k0 vss {0.15f*wire*cscale}
Cwk0b k0b vss {0.15f*wire*cscale}
Cwk0u k0u vss {0.15f*wire*cscale}
Cwk0d k0d vss {0.15f*wire*cscale}
Cwodu odu vss {0.15f*wire*cscale}
Cwodx odx vss {0.15f*wire*cscale}
Cwody ody vss {0.15f*wire*cscale}
Cwodyb odyb vss {0.15f*wire*cscale}
Cwodd odd vss {0.15f*wire*cscale}
Cwodc odc vss {0.15f*wire*cscale}
.ends program_counter
