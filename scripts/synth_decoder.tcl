# Synthesis of the test decoder to the kit's standard cells.
# Usage from the project root: yosys -c scripts/synth_decoder.tcl [-- OUT.v [RTL.sv]]
yosys -import

if {![info exists ::env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
if {![file readable $liberty]} {
    error "Liberty not found: $liberty"
}
set netlist [expr {$argc > 0 ? [lindex $argv 0] : "build/netlist/test_decoder.v"}]
set rtl [expr {$argc > 1 ? [lindex $argv 1] : "rtl/test_decoder.sv"}]
file mkdir [file dirname $netlist]

# Read and map
read_liberty -lib $liberty
read_slang $rtl
synth -top test_decoder -flatten
abc -liberty $liberty
opt_clean -purge

# Every output drives switch gates, so a constant gets a tie cell and a
# port wired straight to another port gets a buffer.
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean

# Checks
check -assert -mapped

tee -o [file rootname $netlist].stat stat -liberty $liberty
write_verilog -noattr $netlist
