yosys -import

set netlist $::env(LOGIC_NETLIST)
set library $::env(LOGIC_SPICE_LIBRARY)
set output $::env(LOGIC_SPICE)
set top autreg_trim

# Blackboxes with the pins in the order of the kit's subcircuits, power pins included, because
# write_spice lists an instance's nets in the order of its cell's ports.
set cells [dict create]
set handle [open $library r]
while {[gets $handle line] >= 0} {
  if {[regexp -nocase {^\.subckt\s+(sky130_fd_sc_hd__\S+)\s+(.*)$} $line -> name pins]} {
    dict set cells $name [regexp -all -inline {\S+} $pins]
  }
}
close $handle

set used [dict create]
set handle [open $netlist r]
foreach name [regexp -all -inline {sky130_fd_sc_hd__[A-Za-z0-9_]+} [read $handle]] {
  dict set used $name 1
}
close $handle

set stubs [file join [file dirname $output] cell_stubs.v]
set handle [open $stubs w]
foreach name [lsort [dict keys $used]] {
  if {![dict exists $cells $name]} {
    error "$name is not in $library"
  }
  set pins [dict get $cells $name]
  puts $handle "(* blackbox *)\nmodule $name ([join $pins {, }]);"
  foreach pin $pins {
    puts $handle "  inout $pin;"
  }
  puts $handle "endmodule"
}
close $handle

read_verilog -lib $stubs
read_verilog $netlist
hierarchy -check -top $top

# the rails as ports of the top cell, and every cell's supply and well pins on them
yosys cd $top
add -inout vddl 1
add -inout vss 1
foreach cell [tee -q -s result.string select -list t:sky130_fd_sc_hd__*] {
  set name [lindex [split $cell /] end]
  connect -port $name VPWR vddl
  connect -port $name VPB vddl
  connect -port $name VGND vss
  connect -port $name VNB vss
}
yosys cd ..

# a module marked as top is written without its .subckt lines
check -assert
setattr -mod -unset top $top
write_spice -big_endian -neg vss -pos vddl $output
