# Loop logic of the fabric clock generator, in the kit's units (ps, fF)

current_design pll_ctrl

# Clocks
create_clock -name ref_clk -period 4000 [get_ports ref_clk]

# fb runs at 250 MHz in lock, but the band search counts it with the DCO in its
# fastest bands, up to 7.75 GHz in band 0 at the fast corner, so fb reaches
# about 970 MHz at N = 8.
create_clock -name fb_clk -period 1000 [get_ports fb_clk]

set_clock_uncertainty -setup 50 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# Derates on cells and nets
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Drive and load
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 3 [all_outputs]

# Bus from the SoC, clocked by the reference
set bus_inputs [get_ports {bus_addr[*] bus_wdata[*] bus_write bus_read}]
set_input_delay -clock ref_clk -max 1600 $bus_inputs
set_input_delay -clock ref_clk -min 50 $bus_inputs
set_output_delay -clock ref_clk -max 1600 [get_ports {bus_rdata[*]}]
set_output_delay -clock ref_clk -min 0 [get_ports {bus_rdata[*]}]

# Reset, released by a synchroniser on the reference in the SoC
set_input_delay -clock ref_clk -max 400 [get_ports rst_n]
set_input_delay -clock ref_clk -min 50 [get_ports rst_n]

# No path from rst_n to the feedback domain is timed. While rst_n is low the
# DCO is off and the dividers are held, and the sequencer keeps them so for
# cycles after it rises, so no feedback edge comes near its release.
set_false_path -from [get_ports rst_n] -to [get_clocks fb_clk]

# Detector decision, from its retiming flop on the falling reference edge
set_input_delay -clock ref_clk -clock_fall -max 300 [get_ports early]
set_input_delay -clock ref_clk -clock_fall -min 30 [get_ports early]

# Codes to the DCO and the dividers, and the regulator's bypass, all taken as levels
set analog_outputs [get_ports {band[*] fine[*] p[*] s[*] dco_en div_rst rail_bypass}]
set_output_delay -clock ref_clk -max 500 $analog_outputs
set_output_delay -clock ref_clk -min 0 $analog_outputs

# The counters load P and S on the feedback edge after the one that presents them
set_output_delay -clock fb_clk -max 200 -add_delay [get_ports {p[*] s[*]}]
set_output_delay -clock fb_clk -min 0 -add_delay [get_ports {p[*] s[*]}]

# Status to the SoC
set status_outputs [get_ports {locked lol cal_done cal_error gear[*] integ[*] decision}]
set_output_delay -clock ref_clk -max 1600 $status_outputs
set_output_delay -clock ref_clk -min 0 $status_outputs

# Reference to feedback
# The request toggle, the request's codes and the switch's clear. The codes are
# stable two feedback cycles before the synchronised toggle loads them, and the
# clear acts only while the counters are held. One feedback period bounds each
# path without clock latency, and hold is not checked between unrelated clocks.
set_max_delay -ignore_clock_latency 1000 -from [get_clocks ref_clk] -to [get_clocks fb_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fb_clk]

# Feedback to reference
# The Gray count and the acknowledgement toggle, both sampled twice on the
# falling reference edge, and the held codes on their way to the outputs and
# the bus. A Gray sample is off by at most one only while its bits skew by less
# than one feedback period, so that period bounds every path of the crossing,
# again without clock latency and without a hold check.
set_max_delay -ignore_clock_latency 1000 -from [get_clocks fb_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks fb_clk] -to [get_clocks ref_clk]
