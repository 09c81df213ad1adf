Loop logic d_cosim smoke test: preset load of I = 100.5 in gear 2 at N = 16, then alternating decisions

* Run from the repository root after make cosim.
* The node lists are MSB first, so din[42] (bus_read) is the first input node and
* din[0] (ref_clk) the last, and dout[54] (rail_bypass) is the first output node.

* d_cosim, the gates and the bridges default to 1 ns of delay, which is a
* quarter of the reference period, so every delay is set to 10 ps.
.model ctrl d_cosim simulation="build/cosim/pll_ctrl_cosim.so" delay=10p
.model to_digital adc_bridge in_low=0.35 in_high=0.35 rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p
.model pullup d_pullup load=0
.model pulldown d_pulldown load=0

* Reference with rising edges at 2 ns + k * 4 ns, feedback 1 ns later
vclk clk_a 0 pulse(0 0.7 2n 10p 10p 1.99n 4n)
vfb fb_a 0 pulse(0 0.7 3n 10p 10p 1.99n 4n)

* Reset released at 5 ns
vrst rstn_a 0 pwl(0 0 5n 0 5.01n 0.7)

* Bus writes on the edges at 10 ns (CODES = band 45, I = 0x648000) and 14 ns
* (CTRL = 0xAB: enable, factor 5, preset mode, start gear 2)
vwrite write_a 0 pwl(0 0 8.01n 0 8.02n 0.7 16.01n 0.7 16.02n 0)
vaddr3 addr3_a 0 pwl(0 0 8.01n 0 8.02n 0.7 12.01n 0.7 12.02n 0)
vwd0 wd0_a 0 pwl(0 0 8.01n 0 8.02n 0.7 16.01n 0.7 16.02n 0)
vwd1 wd1_a 0 pwl(0 0 12.01n 0 12.02n 0.7 16.01n 0.7 16.02n 0)
vwd2 wd2_a 0 pwl(0 0 8.01n 0 8.02n 0.7 12.01n 0.7 12.02n 0)
vwd3 wd3_a 0 pwl(0 0 8.01n 0 8.02n 0.7 16.01n 0.7 16.02n 0)
vwd5 wd5_a 0 pwl(0 0 8.01n 0 8.02n 0.7 16.01n 0.7 16.02n 0)
vwd7 wd7_a 0 pwl(0 0 12.01n 0 12.02n 0.7 16.01n 0.7 16.02n 0)
vwd22 wd22_a 0 pwl(0 0 8.01n 0 8.02n 0.7 12.01n 0.7 12.02n 0)
vwd25 wd25_a 0 pwl(0 0 8.01n 0 8.02n 0.7 12.01n 0.7 12.02n 0)
vwd28 wd28_a 0 pwl(0 0 8.01n 0 8.02n 0.7 12.01n 0.7 12.02n 0)
vwd29 wd29_a 0 pwl(0 0 8.01n 0 8.02n 0.7 12.01n 0.7 12.02n 0)

* Decisions change on falling edges, so the edges at 26, 30, 34 and 38 ns see 0, 1, 0 and 1
vearly early_a 0 pulse(0 0.7 28n 10p 10p 3.99n 8n)

adig [clk_a fb_a rstn_a write_a addr3_a early_a wd0_a wd1_a wd2_a wd3_a wd5_a wd7_a wd22_a wd25_a wd28_a wd29_a]
+    [clk fb rstn write addr3 early wd0 wd1 wd2 wd3 wd5 wd7 wd22 wd25 wd28 wd29] to_digital
alo lo pulldown

* Inputs: bus_read, bus_write, wdata[31:0], addr[4:0], early, rst_n, fb_clk, ref_clk
* Outputs: rail_bypass, decision, I[23:0], cal_error, cal_done, lol, locked, gear, div_rst, dco_en, S, P, fine, band
actrl [lo write lo lo wd29 wd28 lo lo wd25 lo lo wd22 lo lo lo lo lo lo lo lo lo
+      lo lo lo lo lo wd7 lo wd5 lo wd3 wd2 wd1 wd0 lo addr3 lo lo lo early rstn
+      fb clk]
+     [bypass decision i23 i22 i21 i20 i19 i18 i17 i16 i15 i14 i13 i12 i11 i10 i9 i8 i7
+      i6 i5 i4 i3 i2 i1 i0 cal_error cal_done lol locked g1 g0 div_rst dco_en
+      s1 s0 p3 p2 p1 p0 f7 f6 f5 f4 f3 f2 f1 f0 b6 b5 b4 b3 b2 b1 b0] ctrl

* Outputs back to 0 V / 1 V levels
aout [bypass decision i23 i22 i21 i20 i19 i18 i17 i16 i15 i14 i13 i12 i11 i10 i9 i8 i7 i6 i5 i4 i3 i2 i1 i0 cal_error cal_done lol locked g1 g0 div_rst dco_en s1 s0 p3 p2 p1 p0 f7 f6 f5 f4 f3 f2 f1 f0 b6 b5 b4 b3 b2 b1 b0]
+    [bypass_a decision_a i23_a i22_a i21_a i20_a i19_a i18_a i17_a i16_a i15_a i14_a i13_a i12_a i11_a i10_a i9_a i8_a i7_a i6_a i5_a i4_a i3_a i2_a i1_a i0_a cal_error_a cal_done_a lol_a locked_a g1_a g0_a div_rst_a dco_en_a s1_a s0_a p3_a p2_a p1_a p0_a f7_a f6_a f5_a f4_a f3_a f2_a f1_a f0_a b6_a b5_a b4_a b3_a b2_a b1_a b0_a] to_analog

* Bus values in volts
bband band 0 v = 64*v(b6_a) + 32*v(b5_a) + 16*v(b4_a) + 8*v(b3_a) + 4*v(b2_a) + 2*v(b1_a) + v(b0_a)
bfine fine 0 v = 128*v(f7_a) + 64*v(f6_a) + 32*v(f5_a) + 16*v(f4_a)
+              + 8*v(f3_a) + 4*v(f2_a) + 2*v(f1_a) + v(f0_a)
bp pval 0 v = 8*v(p3_a) + 4*v(p2_a) + 2*v(p1_a) + v(p0_a)
bs sval 0 v = 2*v(s1_a) + v(s0_a)
bgear gear 0 v = 2*v(g1_a) + v(g0_a)
bflags flags 0 v = v(locked_a) + 2*v(lol_a) + 4*v(cal_done_a) + 8*v(cal_error_a)
bint integ 0 v = 8388608*v(i23_a) + 4194304*v(i22_a) + 2097152*v(i21_a) + 1048576*v(i20_a)
+              + 524288*v(i19_a) + 262144*v(i18_a) + 131072*v(i17_a) + 65536*v(i16_a)
+              + 32768*v(i15_a) + 16384*v(i14_a) + 8192*v(i13_a) + 4096*v(i12_a)
+              + 2048*v(i11_a) + 1024*v(i10_a) + 512*v(i9_a) + 256*v(i8_a)
+              + 128*v(i7_a) + 64*v(i6_a) + 32*v(i5_a) + 16*v(i4_a)
+              + 8*v(i3_a) + 4*v(i2_a) + 2*v(i1_a) + v(i0_a)

.control
tran 10p 46n

* Each slot is sampled 1 ns after its rising edge and again 0.5 ns before the
* next one, so every value must have changed at that edge and held for the
* whole cycle. Up to the edge at 14 ns, which takes CTRL, the outputs keep
* their reset values. The load at 18 ns sets band 45, P = 8, gear 2 and fine
* 100, the edge at 22 ns starts the DCO, releases the counters and opens the
* regulator's bypass together, and
* from 26 ns fine is 102 / 99 with I 100.50390625 / 100.5 from the decision
* taken at the same edge.
compose t_slot   values 2n 6n 10n 14n 18n 22n 26n 30n 34n 38n 42n
compose en_exp   values 0 0 0 0 0 1 1 1 1 1 1
compose rst_exp  values 1 1 1 1 1 0 0 0 0 0 0
compose byp_exp  values 1 1 1 1 1 0 0 0 0 0 0
compose band_exp values 64 64 64 64 45 45 45 45 45 45 45
compose p_exp    values 4 4 4 4 8 8 8 8 8 8 8
compose gear_exp values 0 0 0 0 2 2 2 2 2 2 2
compose fine_exp values 128 128 128 128 100 100 102 99 102 99 102
compose i_exp    values 8388608 8388608 8388608 8388608 6586368 6586368 6586624 6586368 6586624 6586368 6586624
compose dec_exp  values 0 0 0 0 0 0 0 1 0 1 0

let ok = 1
let k = 0
while k < length(t_slot)
  foreach offset 1e-9 3.5e-9
    let t_now = t_slot[k] + $offset
    meas tran en_m find v(dco_en_a) at=$&t_now
    meas tran rst_m find v(div_rst_a) at=$&t_now
    meas tran byp_m find v(bypass_a) at=$&t_now
    meas tran band_m find v(band) at=$&t_now
    meas tran p_m find v(pval) at=$&t_now
    meas tran s_m find v(sval) at=$&t_now
    meas tran gear_m find v(gear) at=$&t_now
    meas tran fine_m find v(fine) at=$&t_now
    meas tran i_m find v(integ) at=$&t_now
    meas tran dec_m find v(decision_a) at=$&t_now
    meas tran flags_m find v(flags) at=$&t_now
    let err = abs(en_m - en_exp[k]) + abs(rst_m - rst_exp[k]) + abs(byp_m - byp_exp[k])
    let err = err + abs(band_m - band_exp[k])
    let err = err + abs(p_m - p_exp[k]) + abs(s_m) + abs(gear_m - gear_exp[k])
    let err = err + abs(fine_m - fine_exp[k]) + abs(i_m - i_exp[k])
    let err = err + abs(dec_m - dec_exp[k]) + abs(flags_m)
    let i_lsb = i_m / 65536
    echo at $&t_now s: dco_en $&en_m div_rst $&rst_m bypass $&byp_m band $&band_m P $&p_m gear $&gear_m fine $&fine_m I $&i_lsb decision $&dec_m
    if err > 0.01
      echo mismatch at $&t_now s
      let ok = 0
    end
  end
  let k = k + 1
end

echo cosim_ok = $&ok
.endc
.end
