# Counter timing, SDF and named paths at one corner

# Write reset arcs into the SDF, which OpenSTA otherwise writes as zero
set sta_preset_clear_arcs_enabled 1

read_liberty $liberty
read_verilog $netlist
link_design counter

# Drive the ports as the ngspice run does
create_clock -name clk -period $period_ns [get_ports clk]
set_propagated_clock [all_clocks]
set_input_transition $slew_ns [all_inputs]
set_input_delay $reset_delay_ns -clock clk [get_ports rst_n]
set_input_delay 0 -clock clk [get_ports enable]
set_load $load_pf [all_outputs]

# Scale each instance's cell delays by its cell's flat derate, where the study gives one
if {$derate_script ne ""} {
    source $derate_script
}

# Report the named paths, which need no setup or hold check
report_checks -unconstrained -path_delay max -rise_through [get_pins $setup_from] \
    -rise_to [get_pins $setup_to] -format json -digits 6 > $folder/setup_path.json
report_checks -unconstrained -path_delay min -rise_through [get_pins $hold_from] \
    -fall_to [get_pins $hold_to] -format json -digits 6 > $folder/hold_path.json

# Report the worst checks where the library holds them
if {$has_checks} {
    report_checks -path_delay max -format json -digits 6 > $folder/setup_check.json
    report_checks -path_delay min -format json -digits 6 > $folder/hold_check.json
}

# Write the SDF and read it back
write_sdf -digits 4 $sdf
read_sdf $sdf
puts "LAGWEAR_DONE"
