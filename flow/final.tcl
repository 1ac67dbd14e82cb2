read_db $::env(LOGIC_RESULTS)/6_final.odb

# decap and tap cells stay in, with their supply pins
write_verilog -include_pwr_gnd $::env(LOGIC_NETLIST)

check_antennas -report_file $::env(LOGIC_ANTENNAS)
