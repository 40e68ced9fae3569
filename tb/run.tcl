# Controller benches

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "run.tcl: $message"
    exit 2
}

# read the pass and fail counts, which a bench log must end with
proc parse_summary {text} {
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(\d+) passed, (\d+) failed\s*$} $line -> passed failed]} {
            set found [list $passed $failed]
        } elseif {[regexp {passed,.*failed} $line]} {
            error "garbled summary line: $line"
        }
    }
    if {$found eq ""} {
        error "no summary line"
    }
    return $found
}

# read the one whole-number figure NAME that a bench log prints as "NAME = N"
proc parse_figure {text name} {
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S*)\\s*\$" $line -> value]} {
            if {![string is integer -strict $value] || $found ne ""} {
                error "bad or repeated figure line: $line"
            }
            set found $value
        }
    }
    if {$found eq ""} {
        error "no figure $name"
    }
    return $found
}

# read named ngspice measurements, each of which must be there and numeric
proc parse_meas {text names} {
    set values [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([a-z_0-9]+)\s*=\s*(\S+)} $line -> name value]} {
            dict set values $name $value
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "no measurement $name"
        }
        set value [dict get $values $name]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "measurement $name is not a number: [dict get $values $name]"
        }
    }
    return $values
}

# compile with Icarus, wrapper first so that its timescale covers the rest
proc compile {root folder top sources output} {
    set rtl [lsort [glob -nocomplain -directory $root/rtl flaquad_*.sv]]
    if {[lsearch -exact $rtl $root/rtl/flaquad_encoder.sv] < 0} {
        error "rtl/flaquad_encoder.sv is missing"
    }
    set wrapper $root/rtl/flaquad_ctrl_cosim.sv
    set rtl [concat [list $wrapper] [lsearch -all -inline -not -exact $rtl $wrapper]]
    if {[catch {exec iverilog -g2012 -o $folder/$output -s $top {*}$rtl {*}$sources 2>@1} log]} {
        error "iverilog failed for $top:\n$log"
    }
}

# run one Icarus bench and return its counts
proc icarus_bench {root folder name {plusargs {}}} {
    puts "compile $name"
    compile $root $folder $name [list $root/tb/$name.sv] $name.vvp
    puts "run $name"
    catch {exec vvp -n $folder/$name.vvp {*}$plusargs 2>@1} log
    set channel [open $folder/$name.log w]
    puts $channel $log
    close $channel
    foreach line [split $log "\n"] {
        if {[regexp {^(PASS|FAIL|--|\d+ passed)} $line]} {
            puts "  $line"
        }
    }
    return [list {*}[parse_summary $log] $log]
}

# clk8 edge count after the enable for a time in cosim_check.sp, where clk8 rises at
# 5 ns + k * 13.333 ns and the enable rises just before k = 2
proc clk8_edge {t} {
    return [expr {int(round(($t - 5e-9) / 13.333e-9)) - 1}]
}

# logic level of a measured node against half of the 1.2 V swing
proc level {m name} {
    return [expr {[dict get $m $name] > 0.6}]
}

# ngspice with the wrapper under d_cosim: band, run, one lo step and lock
proc cosim_check {root folder} {
    set cosim $folder/cosim
    file mkdir $cosim
    puts "compile flaquad_ctrl_cosim"
    compile $root $cosim flaquad_ctrl_cosim {} flaquad_ctrl_cosim.vvp
    file copy -force $root/tb/cosim_check.sp $cosim/cosim_check.sp
    set channel [open $cosim/.spiceinit w]
    puts $channel "set num_threads=1"
    close $channel
    puts "run ngspice cosim_check.sp"
    set here [pwd]
    cd $cosim
    set status [catch {exec ngspice -b cosim_check.sp >& cosim_check.log} message]
    cd $here
    set channel [open $cosim/cosim_check.log]
    set log [read $channel]
    close $channel
    if {$status} {
        error "ngspice failed: $message"
    }
    set names {b0_early b1_early b2_early t_band b0_run b1_run b2_run t_td_on t_td_off t_run t_step t_back
               b0_step b1_step b2_step preset_step t_lock trim0_5 trim0_4}
    set m [parse_meas $log $names]

    set band_early [expr {4 * [level $m b2_early] + 2 * [level $m b1_early] + [level $m b0_early]}]
    set band_run [expr {4 * [level $m b2_run] + 2 * [level $m b1_run] + [level $m b0_run]}]
    set band_step [expr {4 * [level $m b2_step] + 2 * [level $m b1_step] + [level $m b0_step]}]
    set band_edge [clk8_edge [dict get $m t_band]]
    set run_edge [clk8_edge [dict get $m t_run]]
    set step_edge [clk8_edge [dict get $m t_step]]
    set back_edge [clk8_edge [dict get $m t_back]]
    set lock_edge [clk8_edge [dict get $m t_lock]]
    set trim0_top [expr {[level $m trim0_5] * 2 + [level $m trim0_4]}]

    set checks [list \
        "band 0 before the choice"    [expr {$band_early == 0}] \
        "band set on edge 14"         [expr {$band_edge == 14}] \
        "band 5 from count 30"        [expr {$band_run == 5}] \
        "run on clk8 edge 15"         [expr {$run_edge == 15}] \
        "td_en off before run"        [expr {[dict get $m t_td_off] < [dict get $m t_run]}] \
        "lo step on edge 17"          [expr {$step_edge == 17}] \
        "run back after the preset"   [expr {$back_edge == 29}] \
        "preset during the step"      [level $m preset_step] \
        "band 6 after the step"       [expr {$band_step == 6}] \
        "lock on edge 46"             [expr {$lock_edge == 46}] \
        "trim0 at mid-scale"          [expr {$trim0_top == 2}]]
    puts "  cosim: band $band_run at run on edge $run_edge, step on edge $step_edge to band $band_step, lock on edge $lock_edge"
    set passed 0
    set failed 0
    foreach {label ok} $checks {
        if {$ok} {
            incr passed
            puts "  PASS cosim $label"
        } else {
            incr failed
            puts "  FAIL cosim $label"
        }
    }
    puts "  $passed passed, $failed failed"
    return [list $passed $failed]
}

# parse modes for the tests
lassign $argv mode file
if {$mode in {parse-summary parse-meas parse-figure}} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    if {$mode eq "parse-summary"} {
        if {[catch {parse_summary $text} counts]} {
            fail $counts
        }
        puts "passed [lindex $counts 0] failed [lindex $counts 1]"
    } elseif {$mode eq "parse-figure"} {
        set name [lindex $argv 2]
        if {[catch {parse_figure $text $name} value]} {
            fail $value
        }
        puts "$name $value"
    } else {
        if {[catch {parse_meas $text [lrange $argv 2 end]} values]} {
            fail $values
        }
        foreach name [lrange $argv 2 end] {
            puts "$name [dict get $values $name]"
        }
    }
    exit 0
}

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder [file normalize $env(SIGNOFF_DIR)]
} else {
    set folder $root/build/dev/logic/run
}
file mkdir $folder

set failures 0
foreach step {ctrl_tb reset_test cosim} {
    if {$step eq "cosim"} {
        set status [catch {cosim_check $root $folder} counts]
    } elseif {$step eq "ctrl_tb"} {
        # the phase model's fitted blocks at tt, written by model/logic_table.py
        set plusargs [list +model_table=$root/tb/model_tt.txt]
        set status [catch {icarus_bench $root $folder $step $plusargs} counts]
    } else {
        set status [catch {icarus_bench $root $folder $step} counts]
    }
    if {$status} {
        fail "$step did not finish: $counts"
    }
    lassign $counts passed failed log
    puts "$step: $passed passed, $failed failed"
    incr failures $failed

    # reference cycles from the enable to the band choice, which the loop bench builds on
    if {$step eq "ctrl_tb"} {
        if {[catch {parse_figure $log band_choice_cycles} band_choice_cycles]} {
            fail "ctrl_tb: $band_choice_cycles"
        }
    }
}

puts "band_choice_cycles = $band_choice_cycles"

# Failed checks are the figure, so the run itself succeeds. A bench that could not run has
# already left through fail with exit code 2.
puts "failures = $failures"
exit 0
