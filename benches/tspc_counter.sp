* tspc_counter divides by N behind an ideal 2/3 prescaler with exact edges
.include @header@
.include @netlist@
.option klu

* input clock and N port as timed events, so every edge falls where the schedule puts it
ainput [fin_d] input_clock
.model input_clock d_source(input_file = "@clock@")
adivision [b0 b1 b2 b3 b4] division
.model division d_source(input_file = "@division@")

* ideal 2/3 prescaler: MC is sampled at the input edge that ends a divide-by-2 cycle, two input
* periods after the output's rising edge, and a high MC adds one input period
amc [mc] [mc_d] to_digital
.model to_digital adc_bridge(in_low = {vdd / 2 - 1m} in_high = {vdd / 2 + 1m} rise_delay = 1e-12 fall_delay = 1e-12)
aswallow [second mc_d] extend and_gate
anext [first extend] first_d nor_gate
azero zero_d low
.model low d_pulldown(load = 0)
afirst first_d fin_d zero_d zero_d first first_n flop
asecond first fin_d zero_d zero_d second second_n flop
.model and_gate d_and(rise_delay = 1e-12 fall_delay = 1e-12)
.model nor_gate d_nor(rise_delay = 1e-12 fall_delay = 1e-12)
.model flop d_dff(clk_delay = 1e-12 rise_delay = 1e-12 fall_delay = 1e-12)

* the prescaler's CMOS output and the N port swing to VDD, also while it ramps
aclock [first b0 b1 b2 b3 b4] [clk_unit n0_unit n1_unit n2_unit n3_unit n4_unit] to_unit
.model to_unit dac_bridge(out_low = 0 out_high = 1 t_rise = 40p t_fall = 40p)
bclk clk 0 v = v(clk_unit) * v(vdd)
bn0 n0 0 v = v(n0_unit) * v(vdd)
bn1 n1 0 v = v(n1_unit) * v(vdd)
bn2 n2 0 v = v(n2_unit) * v(vdd)
bn3 n3 0 v = v(n3_unit) * v(vdd)
bn4 n4 0 v = v(n4_unit) * v(vdd)

vpower vdd 0 pwl(0 0 @ramp@ {vdd})
@instance@

.control
set num_threads=1
tran 10p @stop@ 0 @step@ uic
wrdata @data@ v(fout) v(clk) i(vpower) v(fout2)
* ngspice's own mean and spread of the supply current, which lutrim compares with its own
meas tran supply_mean avg i(vpower) from=@from@ to=@to@
meas tran supply_pp pp i(vpower) from=@from@ to=@to@
.endc
.end
