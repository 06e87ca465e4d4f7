# variables set by clinc.verify.map: liberty verilog top

read_liberty $liberty
read_verilog $verilog
link_design $top
puts "instances [llength [get_cells *]]"
