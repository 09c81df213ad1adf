* 2-bit swallow counter
.subckt swallow_counter vdd vss clk rst load s1 s0 mc

* The state c1 c0 counts up to 3 and stays there, and load sets it to NOT S, so mc
* is high for S clock periods after each load. Load is ORed into the next state
* rather than muxed, which is safe because the count is back at 3 before the next
* load (S < P). Each bit is a TSPC flop with its next-state gate as the first stage.

* In reset the clock is held low and c1 is forced high. With c1 high the load term
* alone sets the next state, so the edge that ends the reset loads NOT S.
Nrsbp rstb rst vdd vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ 1 fin, one gate
Nrsbn rstb rst vss vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as above
Nrs1 c1 rstb vdd vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ 1 fin, c1 floats while the clock is low

* bit 1, next = NOT(c1b c0b + load s1)
Na1pa a1u c1b vdd vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ 2 fins, three PMOS in series with the clock
Na1pb a1u c0b vdd vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
Na1pc a1v load a1u vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
Na1pd a1v s1 a1u vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
Na1pk a1 clk a1v vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
Na1na a1 c1b a1m vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ 1 fin, the node has the whole clock-high phase to fall
Na1nb a1m c0b vss vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as above
Na1nc a1 load a1l vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as above
Na1nd a1l s1 vss vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as above
Nf1pk f1y clk vdd vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ 2 fins, enough at a 4 GHz clock
Nf1na f1y a1 f1b vss nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
Nf1nk f1b clk vss vss nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
Nf1pq c1 f1y vdd vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
Nf1nq c1 f1y f1c vss nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
Nf1nk2 f1c clk vss vss nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above

* bit 0, next = NOT(c1b c0 + load s0)
Na0pa a0u c1b vdd vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ same stack as bit 1
Na0pb a0u c0 vdd vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
Na0pc a0v load a0u vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
Na0pd a0v s0 a0u vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
Na0pk a0 clk a0v vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
Na0na a0 c1b a0m vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ 1 fin, like the other pull-downs of this count logic
Na0nb a0m c0 vss vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ c0 only moves after f0y has fallen, so no hold race
Na0nc a0 load a0l vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as above
Na0nd a0l s0 vss vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as above
Nf0pk f0y clk vdd vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ 2 fins, as the bit 1 flop
Nf0na f0y a0 f0b vss nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ 2 fins, as the bit 1 flop
Nf0nk f0b clk vss vss nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ 2 fins, as the bit 1 flop
Nf0pq c0 f0y vdd vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ 2 fins, as the bit 1 flop
Nf0nq c0 f0y f0c vss nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ 2 fins, as the bit 1 flop
Nf0nk2 f0c clk vss vss nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ 2 fins, as the bit 1 flop

* state complements
Nc1bp c1b c1 vdd vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ 1 fin to keep the dynamic c1 lightly loaded
Nc1bn c1b c1 vss vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as above
Nc0bp c0b c0 vdd vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ 1 fin to keep the dynamic c0 lightly loaded
Nc0bn c0b c0 vss vss nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07  $ as above

* mode control, high until the count reaches 3
Nmcpa mc c1 vdd vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ 2 fins, mc runs over to the prescaler mode gate
Nmcpb mc c0 vdd vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
Nmcna mc c1 mcs vss nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
Nmcnb mcs c0 vss vss nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ as above
* wire loads
Cwa1u a1u vss {0.15f*wire*cscale}
Cwa1v a1v vss {0.15f*wire*cscale}
Cwa1 a1 vss {0.15f*wire*cscale}
Cwa1m a1m vss {0.15f*wire*cscale}
Cwa1l a1l vss {0.15f*wire*cscale}
Cwf1y f1y vss {0.15f*wire*cscale}
Cwf1b f1b vss {0.15f*wire*cscale}
Cwf1c f1c vss {0.15f*wire*cscale}
Cwc1 c1 vss {0.15f*wire*cscale}
Cwa0u a0u vss {0.15f*wire*cscale}
Cwa0v a0v vss {0.15f*wire*cscale}
Cwa0 a0 vss {0.15f*wire*cscale}
Cwa0m a0m vss {0.15f*wire*cscale}
Cwa0l a0l vss {0.15f*wire*cscale}
Cwf0y f0y vss {0.15f*wire*cscale}
Cwf0b f0b vss {0.15f*wire*cscale}
Cwf0c f0c vss {0.15f*wire*cscale}
Cwc0 c0 vss {0.15f*wire*cscale}
Cwc1b c1b vss {0.15f*wire*cscale}
Cwc0b c0b vss {0.15f*wire*cscale}
Cwmcs mcs vss {0.15f*wire*cscale}
Cwrstb rstb vss {0.15f*wire*cscale}
.ends swallow_counter
