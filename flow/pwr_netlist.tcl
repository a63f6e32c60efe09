# flow/pwr_netlist.tcl -- openroad: the powered netlist of the routed block,
# the LVS reference.  BATIK_ODB=6_final.odb BATIK_OUT=dir openroad -exit flow/pwr_netlist.tcl
read_db $::env(BATIK_ODB)
write_verilog -include_pwr_gnd $::env(BATIK_OUT)/pwr.v
puts "PWRNETLIST $::env(BATIK_OUT)/pwr.v"
