# Hand-run environment
#
# Writes a corner header and the leaf netlists into a run folder, as signoff does for its own runs,
# and prints the shell exports that a bench script reads. For designing only: figures that gate are
# taken from `signoff run`.

set corners {
    tt   {process tt vdd 1.20 temp 27  res typ cap typ hbt typ dio tt}
    slow {process ss vdd 1.14 temp 125 res wcs cap wcs hbt wcs dio ss}
    fast {process ff vdd 1.26 temp -40 res bcs cap bcs hbt bcs dio ff}
}

# a crossing takes the corner's process and passives at another temperature or supply
lassign $argv corner dir temp vdd
if {$corner eq "" || $dir eq "" || ![dict exists $corners $corner]} {
    puts stderr "usage: tclsh bench/hand_env.tcl tt|slow|fast RUN_FOLDER ?TEMP? ?VDD?"
    exit 2
}
set c [dict get $corners $corner]
if {$temp ne ""} {dict set c temp $temp}
if {$vdd ne ""} {dict set c vdd $vdd}
set models $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
file mkdir $dir

# write the corner header
set out [open $dir/header.spice w]
puts $out "* $corner"
puts $out ".lib $models/cornerMOSlv.lib mos_[dict get $c process]"
puts $out ".lib $models/cornerMOShv.lib mos_[dict get $c process]"
puts $out ".lib $models/cornerRES.lib res_[dict get $c res]"
puts $out ".lib $models/cornerCAP.lib cap_[dict get $c cap]"
puts $out ".lib $models/cornerHBT.lib hbt_[dict get $c hbt]"
puts $out ".lib $models/cornerDIO.lib dio_[dict get $c dio]"
puts $out ".temp [dict get $c temp]"
puts $out ".param vdd=[dict get $c vdd]"
close $out

# gather the leaf netlists
set out [open $dir/cells.spice w]
foreach f [lsort [glob -nocomplain build/netlist/*.spice]] {
    set in [open $f]
    puts $out [read $in]
    close $in
}
close $out

puts "export SIGNOFF_CORNER=$corner SIGNOFF_PROCESS=[dict get $c process] SIGNOFF_VDD=[dict get $c vdd] SIGNOFF_TEMP=[dict get $c temp] SIGNOFF_SEED= SIGNOFF_DIR=[file normalize $dir] SIGNOFF_HEADER=[file normalize $dir/header.spice] SIGNOFF_NETLIST=[file normalize $dir/cells.spice]"
