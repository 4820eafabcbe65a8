# Deglitch counter synthesis to sg13g2_stdcell, run from the project root as yosys -c
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set kit_spice $kit/spice/sg13g2_stdcell.spice
set build build
file mkdir $build

# abc writes its scratch files under TMPDIR, which is not writable everywhere.
set ::env(TMPDIR) /tmp

# Cell stubs in the kit's own subcircuit port order
set source [open $kit_spice r]
set stubs [open $build/sg13g2_stdcell_stubs.v w]
while {[gets $source line] >= 0} {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
        set pins [regexp -all -inline {\S+} $pins]
        puts $stubs "module $cell ([join $pins {, }]);"
        puts $stubs "  inout [join $pins {, }];"
        puts $stubs "endmodule"
    }
}
close $source
close $stubs
yosys read_verilog -lib $build/sg13g2_stdcell_stubs.v

# Logic synthesis
yosys read_slang rtl/bor_deglitch.sv
yosys hierarchy -check -top bor_deglitch
yosys synth -top bor_deglitch -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
yosys check -assert
yosys tee -o $build/bor_deglitch_stat.txt stat -liberty $liberty
yosys write_verilog -noattr $build/bor_deglitch_gates.v

# Supply ports ahead of the logic ports
yosys rename bor_deglitch bor_deglitch_core
set wrapper [open $build/bor_deglitch_wrapper.v w]
puts $wrapper "module bor_deglitch (inout VDD, inout VSS, input clk, input rst_n, input clk_ok, input dec, input bias_ok, output bor);"
puts $wrapper "  bor_deglitch_core core (.clk(clk), .rst_n(rst_n), .clk_ok(clk_ok), .dec(dec), .bias_ok(bias_ok), .bor(bor));"
puts $wrapper "endmodule"
close $wrapper
yosys read_verilog $build/bor_deglitch_wrapper.v
yosys hierarchy -top bor_deglitch
yosys flatten
yosys opt_clean -purge
yosys cd bor_deglitch
yosys rename core.count count

# Supply pins of every cell
yosys tee -q -o $build/bor_deglitch_cells.txt select -list t:sg13g2_*
set listing [open $build/bor_deglitch_cells.txt r]
foreach entry [split [read $listing] "\n"] {
    set name [lindex [split [string trim $entry] /] end]
    if {$name eq ""} continue
    yosys connect -port $name VDD VDD
    yosys connect -port $name VSS VSS
}
close $listing
yosys cd ..
yosys check -assert

# SPICE netlist
yosys setattr -mod -unset top bor_deglitch
yosys write_spice $build/bor_deglitch_raw.sp
set handle [open $build/bor_deglitch_raw.sp r]
set lines [lrange [split [read $handle] "\n"] 1 end]
close $handle

# Kit cells only
# write_spice joins two nets with a 0 V source, which must never reach the netlist.
foreach line $lines {
    if {![regexp -nocase {^(\s*$|\*|X\S+ .* sg13g2_\S+$|\.SUBCKT bor_deglitch |\.ENDS)} $line]} {
        error "unexpected netlist line: $line"
    }
}

set handle [open $build/bor_deglitch.sp w]
puts $handle "* Generated from rtl/bor_deglitch.sv by scripts/synth_deglitch.tcl, do not edit"
puts -nonewline $handle [join $lines "\n"]
close $handle
