* Divider ratios, prescaler and both counters on transistors
.include header.sp
.include cells.sp

.param fclk=4g
.param tedge=20p
.csparam fclk={fclk}
.csparam vsupply={vdd}

* supplies ramped from zero, the divider on its own for power
Vdd vdd 0 pwl(0 0 50p {vdd})
Vdiv vdiv 0 pwl(0 0 50p {vdd})

* DCO node: pulse through an inverter, loaded by the next ring stage
Vclk ck0 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
Nsrcp clk ck0 vdd vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ ring stage strength
Nsrcn clk ck0 0 0 nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ ring stage strength
Nringp ring clk vdd vdd pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ next ring stage
Nringn ring clk 0 0 nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07  $ next ring stage
Cring ring 0 {1f*cscale}

* P and S tie-offs, each a DC level into an inverter
Vp3 p3n 0 0
Vp2 p2n 0 0
Vp1 p1n 0 0
Vp0 p0n 0 0
Vs1 s1n 0 0
Vs0 s0n 0 0
Nt3p p3 p3n vdd vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07
Nt3n p3 p3n 0 0 nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07
Nt2p p2 p2n vdd vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07
Nt2n p2 p2n 0 0 nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07
Nt1p p1 p1n vdd vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07
Nt1n p1 p1n 0 0 nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07
Nt0p p0 p0n vdd vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07
Nt0n p0 p0n 0 0 nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07
Nu1p s1 s1n vdd vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07
Nu1n s1 s1n 0 0 nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07
Nu0p s0 s0n vdd vdd pmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07
Nu0n s0 s0n 0 0 nmos_rvt l=20n nfin=1 aseo=1.188e-15 adeo=1.188e-15 pseo=1.42e-07 pdeo=1.42e-07

* divider, reset held low
Vrst rst_src 0 0
Rrst rst_src rst {1k*rscale}
Xpre vdiv 0 clk rst mc out prescaler23
Xswc vdiv 0 out rst load s1 s0 mc swallow_counter
Xpgm vdiv 0 out rst p3 p2 p1 p0 load fb program_counter

* detector input pair stand-in
Ndetp det fb vdd vdd pmos_rvt l=20n nfin=4 aseo=4.752e-15 adeo=4.752e-15 pseo=3.04e-07 pdeo=3.04e-07
Ndetn det fb 0 0 nmos_rvt l=20n nfin=4 aseo=4.752e-15 adeo=4.752e-15 pseo=3.04e-07 pdeo=3.04e-07
Cdet det 0 {1f*cscale}

* start state
* The dynamic nodes of the TSPC flops float at DC and the operating point fails,
* so the run starts from zero with the supplies ramping (uic).

.options method=trap

.control
* factors as (P, S), a zero P ends the list
compose plist values 4 4 5 6 7 8 0
compose slist values 0 1 0 0 0 0 0
let half = vsupply/2
let correct = 0
let k = 0
while plist[k] > 0
  let p = plist[k]
  let s = slist[k]
  let n = 2*p + s

  * bits of P and S, inverted at the sources
  let b = floor(p/8)
  let v = vsupply*(1 - b)
  alter vp3 dc = $&v
  let b = floor(p/4) - 2*floor(p/8)
  let v = vsupply*(1 - b)
  alter vp2 dc = $&v
  let b = floor(p/2) - 2*floor(p/4)
  let v = vsupply*(1 - b)
  alter vp1 dc = $&v
  let b = p - 2*floor(p/2)
  let v = vsupply*(1 - b)
  alter vp0 dc = $&v
  let b = floor(s/2)
  let v = vsupply*(1 - b)
  alter vs1 dc = $&v
  let b = s - 2*floor(s/2)
  let v = vsupply*(1 - b)
  alter vs0 dc = $&v

  * power-up settles within 50 input cycles, then four feedback edges
  let tsettle = 50/fclk + 0.3e-9
  let tstop = tsettle + (4*n + 6)/fclk
  tran 0.5p $&tstop 0 1p uic

  * the source clock period, for counting
  meas tran tc1 when v(clk)=$&half rise=4
  meas tran tc2 when v(clk)=$&half rise=14
  let tper = (tc2 - tc1)/10

  * feedback rising edges after settling, and the fall after the first
  let tf1 = 0
  let tf2 = 0
  let tf3 = 0
  let tf4 = 0
  let tfall = 0
  meas tran tf1 when v(fb)=$&half rise=1 td=$&tsettle
  meas tran tf2 when v(fb)=$&half rise=2 td=$&tsettle
  meas tran tf3 when v(fb)=$&half rise=3 td=$&tsettle
  meas tran tf4 when v(fb)=$&half rise=4 td=$&tsettle
  meas tran tfall when v(fb)=$&half fall=1 td=$&tf1
  let n1 = floor((tf2 - tf1)/tper + 0.5)
  let n2 = floor((tf3 - tf2)/tper + 0.5)
  let n3 = floor((tf4 - tf3)/tper + 0.5)
  let duty = 100*(tfall - tf1)/(tf2 - tf1)
  let good = (n1 = n) & (n2 = n) & (n3 = n)
  if good
    let count = n1
  else
    let count = -1
  end
  echo "n_{$&p}_{$&s} = $&count"
  echo "periods_{$&p}_{$&s} = $&n1 $&n2 $&n3"
  echo "duty_pct_{$&p}_{$&s} = $&duty"

  * delay from the clock edge to the prescaler output and on to fb
  meas tran tout when v(out)=$&half rise=1 td=$&tf1
  let phase = tc1 + tper*floor((tout - tc1)/tper)
  let d_out = tout - phase
  let lag = (tf1 - tc1) - d_out
  let d_fb = lag - tper*floor(lag/tper)
  let delay_out = 1e12*d_out
  let delay = 1e12*(d_out + d_fb)
  echo "clk_to_out_ps_{$&p}_{$&s} = $&delay_out"
  echo "clk_to_fb_ps_{$&p}_{$&s} = $&delay"

  * divider supply power over three feedback periods
  meas tran idiv avg i(vdiv) from=$&tf1 to=$&tf4
  let power = -1e3*idiv*vsupply
  echo "power_mw_{$&p}_{$&s} = $&power"

  set good = "$&good"
  setplot const
  let correct = correct + $good
  destroy all
  let k = k + 1
end
echo "factors_correct = $&correct"
echo SIM_END
.endc
.end
