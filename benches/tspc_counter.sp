* tspc_counter divides by N behind an ideal 2/3 prescaler
.include @header@
.include @netlist@
.option klu
.param f0 = @f0@
.param slope = @slope@
.param jump = @jump@
.param ramp = @release@

* input clock at f0, whose frequency steps up by jump and then rises at slope Hz/s after ramp
bin fin 0 v = 0.5 + 0.5 * tanh(5 * sin(2 * pi * (f0 * time + jump * max(time - ramp, 0)
+ + 0.5 * slope * max(time - ramp, 0) * max(time - ramp, 0))))

* ideal 2/3 prescaler: MC is sampled at the input edge that ends a divide-by-2 cycle, two input
* periods after the output's rising edge, and a high MC adds one input period
aconvert [fin mc fout release] [fin_d mc_d fout_d release_d] to_digital
.model to_digital adc_bridge(in_low = {vdd / 2 - 1m} in_high = {vdd / 2 + 1m} rise_delay = 1e-12 fall_delay = 1e-12)
azero zero_d low
.model low d_pulldown(load = 0)
aone one_d high
.model high d_pullup(load = 0)
aswallow [second mc_d] extend and_gate
anext [first extend] first_d nor_gate
afirst first_d fin_d zero_d zero_d first first_n flop
asecond first fin_d zero_d zero_d second second_n flop
aclock [first] [clk] to_clock
.model and_gate d_and(rise_delay = 1e-12 fall_delay = 1e-12)
.model nor_gate d_nor(rise_delay = 1e-12 fall_delay = 1e-12)
.model flop d_dff(clk_delay = 1e-12 rise_delay = 1e-12 fall_delay = 1e-12)
.model to_clock dac_bridge(out_low = 0 out_high = {vdd} t_rise = 40p t_fall = 40p)

* the counter starts on its own; after the release a count steps down on each falling FOUT,
* and N is that count halved, so every N is held for two output periods
vrelease release 0 pwl(0 0 @release@ 0 {@release@ + 20p} {vdd})
afell fout_d fell inverter
astep [fell release_d] step and_gate
.model inverter d_inverter(rise_delay = 1e-12 fall_delay = 1e-12)
ahalf one_d step zero_d zero_d half half_n half_bit
abit0 @count0@ half zero_d zero_d b0 b0_n bit0
abit1 @count1@ b0 zero_d zero_d b1 b1_n bit1
abit2 @count2@ b1 zero_d zero_d b2 b2_n bit2
abit3 @count3@ b2 zero_d zero_d b3 b3_n bit3
abit4 @count4@ b3 zero_d zero_d b4 b4_n bit4
.model half_bit d_tff(clk_delay = 1e-12 rise_delay = 1e-12 fall_delay = 1e-12 ic = 1)
.model bit0 d_tff(clk_delay = 1e-12 rise_delay = 1e-12 fall_delay = 1e-12 ic = @ic0@)
.model bit1 d_tff(clk_delay = 1e-12 rise_delay = 1e-12 fall_delay = 1e-12 ic = @ic1@)
.model bit2 d_tff(clk_delay = 1e-12 rise_delay = 1e-12 fall_delay = 1e-12 ic = @ic2@)
.model bit3 d_tff(clk_delay = 1e-12 rise_delay = 1e-12 fall_delay = 1e-12 ic = @ic3@)
.model bit4 d_tff(clk_delay = 1e-12 rise_delay = 1e-12 fall_delay = 1e-12 ic = @ic4@)
aword [b0 b1 b2 b3 b4] [n0 n1 n2 n3 n4] to_word
.model to_word dac_bridge(out_low = 0 out_high = {vdd} t_rise = 50p t_fall = 50p)

vpower vdd 0 pwl(0 0 0.5n {vdd})
vground vss 0 0
xcounter clk n0 n1 n2 n3 n4 mc fout vdd vss tspc_counter

.control
set num_threads=1
tran 10p @stop@ 0 @step@ uic
wrdata @data@ v(fout) v(n0) v(n1) v(n2) v(n3) v(n4) i(vpower)
* ngspice's own mean and spread of the supply current, which lutrim compares with its own
meas tran supply_mean avg i(vpower) from=@release@ to=@stop@
meas tran supply_pp pp i(vpower) from=@release@ to=@stop@
.endc
.end
