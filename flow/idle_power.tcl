# sequencer at rest on the routed layout, typical library
# RST_N is high, the other pins hold still and the clock gate is closed, so
# only the free-running part of the clock tree and the flops on it switch.
read_liberty $::env(TYPICAL_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

create_clock -name clk -period 1000.0 [get_ports CLK]
set_propagated_clock [all_clocks]

set_power_activity -input -activity 0 -duty 0
set_power_activity -input_ports [get_ports RST_N] -activity 0 -duty 1
set gates [get_cells -filter "ref_name =~ sky130_fd_sc_hd__dlclkp*"]
if {[llength $gates] != 1} {
    error "expected one clock gate cell, found [llength $gates]"
}
set_power_activity -pins [get_pins -of_objects $gates -filter "direction == output"] -activity 0 -duty 0

report_power -digits 5 > $::env(REPORTS_DIR)/idle_power.rpt
report_power -instances [get_cells *] > $::env(REPORTS_DIR)/idle_power_cells.rpt
