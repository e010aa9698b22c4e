# SPICE subcircuit of the synthesized test decoder, written by Yosys
# Usage from the project root: yosys -c scripts/spice_decoder.tcl [-- OUT.sp [NETLIST.v]]
yosys -import

if {![info exists ::env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
set cells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
set spice [expr {$argc > 0 ? [lindex $argv 0] : "build/netlist/test_decoder.sp"}]
set netlist [expr {$argc > 1 ? [lindex $argv 1] : "build/netlist/test_decoder.v"}]
file mkdir [file dirname $spice]
file delete -force $spice

# Kit cells as blackboxes, with the pin order of their .subckt lines
set handle [open $cells]
set boxes ""
set count 0
foreach line [split [read $handle] "\n"] {
    set words [regexp -all -inline {\S+} $line]
    if {[string tolower [lindex $words 0]] ne ".subckt"} {
        continue
    }
    set pins [lrange $words 2 end]
    if {[lsearch -exact $pins VDD] < 0 || [lsearch -exact $pins VSS] < 0} {
        continue
    }
    append boxes "module [lindex $words 1] ([join $pins {, }]);\n"
    append boxes "    inout [join $pins {, }];\nendmodule\n"
    incr count
}
close $handle
if {$count == 0} {
    error "no .subckt with VDD and VSS in $cells"
}
set boxes_file [file rootname $spice].cells.v
set handle [open $boxes_file w]
puts -nonewline $handle $boxes
close $handle
read_verilog -lib $boxes_file

# Netlist inside the pin-order wrapper. Yosys puts a port it adds after the
# others, so the wrapper is how vdd and vss come first.
read_verilog $netlist
read_verilog scripts/test_decoder_pins.v
hierarchy -check -top test_decoder_pins
flatten
opt_clean -purge
yosys rename test_decoder_pins test_decoder

# write_spice writes the top module bare, with no .SUBCKT line.
setattr -mod -unset top test_decoder

# Inner nets as net0, net1 and so on, free of the hierarchy's dots
yosys rename -hide w:* x:* %d
yosys rename -enumerate -pattern net% w:*

# Supplies on every cell, the list coming back from select through result.string
yosys cd test_decoder
foreach cell [tee -q -s result.string select -list t:*] {
    set name [lindex [split $cell /] end]
    connect -port $name VDD vdd
    connect -port $name VSS vss
}
yosys cd

write_spice -neg vss -pos vdd $spice

# A jumper or an open pin would be an ideal source or a floating gate in the circuit.
set handle [open $spice]
set text [read $handle]
close $handle
foreach line [split $text "\n"] {
    if {[regexp -nocase {^V} $line] || [string match "*_NC*" $line]} {
        file delete $spice
        error "write_spice left a jumper or an open pin: $line"
    }
}
