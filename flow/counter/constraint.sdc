current_design tspc_counter

# half the design input frequency of 5 GHz, the fastest the prescaler output runs at tt
set clk_period 0.4
create_clock -name prescaler -period $clk_period [get_ports CLK]
set_clock_uncertainty 0.02 [get_clocks prescaler]

# the prescaler samples MC two input periods after its output edge, which is one clock period
set_output_delay 0 -clock prescaler [get_ports {MC FOUT}]
set_load 0.01 [get_ports {MC FOUT FOUT2}]

# FOUT2 toggles on FOUT, which no clock of this block describes, because its period follows N
set_false_path -to [get_ports FOUT2]

# the division value is held while the counter runs, and a new one takes effect at the next reload
set_input_delay 0 -clock prescaler [get_ports N*]
set_false_path -from [get_ports N*]
