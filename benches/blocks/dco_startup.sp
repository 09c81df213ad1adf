DCO start-up from a supply ramp, no initial conditions
.include header.sp
.include cells.sp

.param enable_at=2.8n

* supply ramp, enable well after the held state has settled
Vdd vdd 0 pwl(0 0 200p {vdd})
Vload vddl 0 pwl(0 0 200p {vdd})
Ven enable 0 pwl(0 0 {enable_at} 0 {enable_at+20p} {vdd})
Ren enable en {1k*rscale}

* slowest setting: band 127, fine 0
Xslow vdd 0 en vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 outp_slow outn_slow dco

* fastest setting: band 0, fine 255
Xfast vdd 0 en 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd outp_fast outn_fast dco

* spine driver and prescaler inputs
Nlpn1 loadp_slow outp_slow 0 0 nmos_rvt l=20n nfin=4 aseo=4.752e-15 adeo=4.752e-15 pseo=3.04e-07 pdeo=3.04e-07
Nlpp1 loadp_slow outp_slow vddl vddl pmos_rvt l=20n nfin=4 aseo=4.752e-15 adeo=4.752e-15 pseo=3.04e-07 pdeo=3.04e-07
Nlnn1 loadn_slow outn_slow 0 0 nmos_rvt l=20n nfin=4 aseo=4.752e-15 adeo=4.752e-15 pseo=3.04e-07 pdeo=3.04e-07
Nlnp1 loadn_slow outn_slow vddl vddl pmos_rvt l=20n nfin=4 aseo=4.752e-15 adeo=4.752e-15 pseo=3.04e-07 pdeo=3.04e-07
Nlpn2 loadp_fast outp_fast 0 0 nmos_rvt l=20n nfin=4 aseo=4.752e-15 adeo=4.752e-15 pseo=3.04e-07 pdeo=3.04e-07
Nlpp2 loadp_fast outp_fast vddl vddl pmos_rvt l=20n nfin=4 aseo=4.752e-15 adeo=4.752e-15 pseo=3.04e-07 pdeo=3.04e-07
Nlnn2 loadn_fast outn_fast 0 0 nmos_rvt l=20n nfin=4 aseo=4.752e-15 adeo=4.752e-15 pseo=3.04e-07 pdeo=3.04e-07
Nlnp2 loadn_fast outn_fast vddl vddl pmos_rvt l=20n nfin=4 aseo=4.752e-15 adeo=4.752e-15 pseo=3.04e-07 pdeo=3.04e-07
Clp1 loadp_slow 0 {1f*cscale}
Cln1 loadn_slow 0 {1f*cscale}
Clp2 loadp_fast 0 {1f*cscale}
Cln2 loadn_fast 0 {1f*cscale}

Vhalf half 0 {vdd/2}
Vtest enable_test 0 {enable_at}

.options method=trap
.tran 0.5p 5n 0 1p uic

.control
run
let ten = v(enable_test)[0]
let vh = v(half)[length(v(half))-1]
let window_end = ten + 2n
let settled = ten + 1n

* stage 1 held apart just before enable
meas tran hold_a1_slow find v(xslow.a1) at=$&ten
meas tran hold_b1_slow find v(xslow.b1) at=$&ten
meas tran hold_a1_fast find v(xfast.a1) at=$&ten
meas tran hold_b1_fast find v(xfast.b1) at=$&ten

* first full differential swing and the swing in the second nanosecond
let full = 1.6*vh
foreach side slow fast
  let diff_$side = v(outp_$side)-v(outn_$side)
  meas tran full_swing_$side when diff_$side=$&full rise=1 from=$&ten
  meas tran diff_max_$side max diff_$side from=$&settled to=$&window_end
  meas tran diff_min_$side min diff_$side from=$&settled to=$&window_end
end

let start_slow_ns = (full_swing_slow - ten)*1e9
let start_fast_ns = (full_swing_fast - ten)*1e9
let starts_slow = (full_swing_slow lt window_end) & (diff_max_slow gt full) & (diff_min_slow lt -full)
let starts_fast = (full_swing_fast lt window_end) & (diff_max_fast gt full) & (diff_min_fast lt -full)
let apart_slow = (hold_a1_slow - hold_b1_slow) gt 1.4*vh
let apart_fast = (hold_a1_fast - hold_b1_fast) gt 1.4*vh
let starts = starts_slow & starts_fast & apart_slow & apart_fast
echo "start_slow_ns = $&start_slow_ns"
echo "start_fast_ns = $&start_fast_ns"
echo "held_apart_slow = $&apart_slow"
echo "held_apart_fast = $&apart_fast"
echo "starts = $&starts"
echo SIM_END
.endc
.end
