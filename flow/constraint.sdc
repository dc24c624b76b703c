# rx_byte: the clocks and port budgets of the stock flow and of the sign-off STA (flow/sta_corner.tcl), from the
# clock plan of docs/blocks.md ("Clocking and reset"). Written from that plan; not yet run through the flow (the
# flow's runs so far were on the RTL before the read FIFOs: docs/blocks.md, Flow).
# Clocks: the eight deser28 word clocks wclk[p] (250 MHz, each its own tree) and the controller's clk125, all
# asynchronous. A wclk comes first: ABC's delay target is the first "set clk_period" or "-period" in this file
# (the platform's sed), and the fastest clock must set it (the clk125 logic is then synthesised for 4 ns).
current_design rx_byte

set clk_period 4.0
for {set p 0} {$p < 8} {incr p} {
    create_clock -name wclk$p -period 4.0 -waveform {0 2} [get_ports "wclk\[$p\]"]
}
create_clock -name clk125 -period 8.0 -waveform {0 4} [get_ports clk125]

# The crossings (docs/blocks.md): no set_clock_groups, which would make OpenSTA ignore the max-delays below;
# hold is not checked between the clocks, setup only on the crossings' first flip-flops, with the clocks'
# latencies left out: the Gray pointers at 4 ns (under a wclk period, so that their bits arrive within one change
# of each other), the FIFO's entries at 8 ns (an entry is read at least two clk125 cycles after it is written),
# the overflow flag's synchroniser at 8 ns.
for {set p 0} {$p < 8} {incr p} {
    set_false_path -hold -from [get_clocks wclk$p] -to [get_clocks clk125]
    set_false_path -hold -from [get_clocks clk125] -to [get_clocks wclk$p]
}
set_max_delay 4.0 -ignore_clock_latency -from [get_cells -hierarchical *u_gb*wgray*] -to [get_cells -hierarchical *u_gb*wg1*]
set_max_delay 4.0 -ignore_clock_latency -from [get_cells -hierarchical *u_gb*rgray*] -to [get_cells -hierarchical *u_gb*rg1*]
set_max_delay 8.0 -ignore_clock_latency -from [get_cells -hierarchical *u_gb*mem*] -to [get_cells -hierarchical {*u_gb*dout* *u_gb*dslip*}]
set_max_delay 8.0 -ignore_clock_latency -from [get_cells -hierarchical *u_gb*ovf_w*] -to [get_cells -hierarchical *u_gb*ovf_s*]

# Ports towards the analog lane and the controller:
# - rx_word[8p +: 8]: deser28's q, launched on wclk[p]'s rising edge (clock to q plus the route, about 0.12 to
#   0.3 ns); 0.5 ns taken; the gearbox captures it on the falling edge, 2 ns later.
# - reg_addr, reg_wdata, reg_we: the controller's register bus on clk125; 2.0 ns (a quarter of 8 ns).
# - rst_n: asynchronous, into the reset synchroniser's clears: a false path.
# - every output is a flip-flop on clk125 (codes to the DACs, strobe, enables, reg_rdata, flags); 2.0 ns (a
#   quarter of 8 ns) for the wire and the taking side's setup, and 5 fF of load (a DAC code input and its wire);
#   deser_rstb goes into deser28's asynchronous rstb (released with the DQS quiet): a false path.
for {set p 0} {$p < 8} {incr p} {
    set bits {}
    for {set b 0} {$b < 8} {incr b} { lappend bits "rx_word\[[expr {8 * $p + $b}]\]" }
    set_input_delay 0.5 -clock wclk$p [get_ports $bits]
}
set_input_delay  2.0 -clock clk125 [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_false_path -from [get_ports rst_n]
set_output_delay 2.0 -clock clk125 [all_outputs]
set_false_path -to [get_ports deser_rstb]
set_load 0.005 [all_outputs]
