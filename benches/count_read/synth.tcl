# yosys -c benches/count_read/synth.tcl, with COUNT_READ_OUT set to the output folder
yosys -import

set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set here [file dirname [file normalize [info script]]]
set rtl [file normalize $here/../../rtl]
set out [file normalize $::env(COUNT_READ_OUT)]
file mkdir $out

# KIT PORT ORDER
# write_spice lists a cell's nets in its module's port order. The liberty's pin order is not that
# of the kit's subcircuits, so the cells are read as stubs with the subcircuits' own pins.
set stubs $out/kit_ports.v
set source [open $kit/spice/sg13g2_stdcell.spice]
set sink [open $stubs w]
while {[gets $source line] >= 0} {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
        set pins [regexp -all -inline {\S+} $pins]
        puts $sink "module $cell ([join $pins {, }]);"
        puts $sink "    inout [join $pins {, }];"
        puts $sink "endmodule"
    }
}
close $source
close $sink

# TOPS
set tops [list \
    free  free_count [list $here/free.v $rtl/ripple10.v] \
    gated div_count  [list $rtl/div_count.v $rtl/ripple10.v]]

foreach {name top files} $tops {
    design -reset
    read_verilog -lib $stubs
    read_verilog {*}$files
    synth -flatten -top $top
    dfflibmap -liberty $liberty
    abc -liberty $liberty
    opt_clean -purge

    # Supplies as ports of the netlist
    add -input vdd 1 $top
    add -input vss 1 $top
    yosys cd $top
    select -write $out/$name.cells t:sg13g2_*
    set listing [open $out/$name.cells]
    foreach entry [split [read $listing] "\n"] {
        if {$entry eq ""} continue
        set cell [lindex [split $entry /] 1]
        connect -port $cell VDD vdd
        connect -port $cell VSS vss
    }
    close $listing
    file delete $out/$name.cells
    yosys cd

    check -assert
    stat
    # A subcircuit of its own, not the deck's top level
    setattr -mod -unset top $top
    write_spice -pos vdd -neg vss $out/$name.spice
}
