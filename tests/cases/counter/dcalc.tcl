# Delay calculation of named arcs, without the SDF

# Constrain the counter as lagwear/sta/counter.tcl does
set sta_preset_clear_arcs_enabled 1
read_liberty $liberty
read_verilog $netlist
link_design counter
create_clock -name clk -period $period_ns [get_ports clk]
set_propagated_clock [all_clocks]
set_input_transition $slew_ns [all_inputs]
set_input_delay $reset_delay_ns -clock clk [get_ports rst_n]
set_input_delay 0 -clock clk [get_ports enable]
set_load $load_pf [all_outputs]

# Report each arc in both analyses
foreach arc $arcs {
    lassign $arc from to
    foreach analysis {min max} {
        puts "DCALC $from $to $analysis"
        report_dcalc -from $from -to $to -$analysis -digits 6
    }
}
puts "DCALC_DONE"
