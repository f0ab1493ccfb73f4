set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

# The logic bench points these elsewhere to write its own copy for comparison.
set gates build/logic/trim_decode.v
set target build/netlist/trim_decode.spice
if {[info exists ::env(TRIM_DECODE_GATES)]} {
    set gates $::env(TRIM_DECODE_GATES)
    set target $::env(TRIM_DECODE_SPICE)
}

read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef
read_liberty $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_verilog $gates
link_design trim_decode

# The gate netlist has no supply nets, and write_cdl lists only the block's own ports, so VDD and VSS become ports here.
set block [ord::get_db_block]
foreach {name type} {VDD POWER VSS GROUND} {
    set net [odb::dbNet_create $block $name]
    $net setSpecial
    $net setSigType $type
    odb::dbBTerm_create $net $name
}
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# written beside the target first, so that a failed run leaves nothing that make takes as built
file mkdir [file dirname $target]
write_cdl -masters $platform/cdl/sg13g2_stdcell.cdl $target.partial
file rename -force $target.partial $target
