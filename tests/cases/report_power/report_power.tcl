foreach library $::env(REPORT_POWER_LIBERTY) {
  read_liberty $library
}
read_verilog $::env(REPORT_POWER_DESIGN)
link_design chain

create_clock -name clock -period 10
set_input_delay 0 -clock clock [get_ports in]
set_output_delay 0 -clock clock [get_ports out]
set_input_transition 0.1 [get_ports in]
set_load 0.005 [get_ports out]
set_power_activity -input_ports [get_ports in] -activity 0.5 -duty 0.5

report_power -digits 8
report_power -instances [get_cells *] -digits 8
puts "report_power done"
