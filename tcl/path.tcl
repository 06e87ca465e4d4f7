# variables set by clinc.verify.paths: liberty verilog top input output slew load spef sdf_in sdf_out

read_liberty $liberty
read_verilog $verilog
link_design $top
if {$spef ne ""} {
  read_spef $spef
}
if {$sdf_in ne ""} {
  read_sdf $sdf_in
}

# a virtual clock with zero external delays leaves the arrival time at the output as the path delay
set_cmd_units -time ns -capacitance pF
create_clock -name virtual -period 100
set_input_delay 0 -clock virtual [get_ports $input]
set_output_delay 0 -clock virtual [get_ports $output]
set_input_transition $slew [get_ports $input]
set_load $load [get_ports $output]

foreach edge {rise fall} {
  puts "launch $edge"
  report_checks -${edge}_from [get_ports $input] -to [get_ports $output] -path_delay max \
    -format full -fields {slew capacitance input_pin} -digits 6
}

if {$sdf_out ne ""} {
  write_sdf -digits 6 -no_timestamp -no_version $sdf_out
}
