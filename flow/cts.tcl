set_cts_config -skip_nets [get_nets gated_clk]
