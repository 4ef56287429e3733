package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set deck [file join $root tests cases skew_edges.sp]
set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temporary skew_runs_[pid]]
file mkdir $scratch

# runs the known-edges deck with some parameters changed, returns its figures
proc skew {name parameters} {
    global deck scratch
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the path"
    }
    set channel [open $deck r]
    set text [read $channel]
    close $channel
    set include [file join [file dirname $deck] ../../tools/skew.inc]
    set text [string map [list ../../tools/skew.inc [file normalize $include]] $text]
    if {![regsub {\n\.end\s*$} $text "\n.param $parameters\n.end\n" text]} {
        error "$deck: no .end line"
    }
    set wrapper [file join $scratch $name.sp]
    set channel [open $wrapper w]
    puts -nonewline $channel $text
    close $channel
    set output [exec ngspice -b $wrapper 2>@1]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(skew\w*_ps) = (\S+)$} $line -> figure value]} {
            dict set figures $figure $value
        }
    }
    foreach figure {skew_rise_ps skew_fall_ps skew_ps} {
        if {![dict exists $figures $figure]} {
            error "$name: no $figure in the ngspice output"
        }
    }
    return $figures
}

proc near {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}
}

test resolution {12.3 ps late and 7.7 ps early read to 0.5 ps near 26 us} -body {
    set figures [skew resolution {rise_fix=12.3 fall_fix=-7.7}]
    list [near [dict get $figures skew_rise_ps] 12.3 0.5] \
         [near [dict get $figures skew_fall_ps] -7.7 0.5] \
         [near [dict get $figures skew_ps] 12.3 0.5]
} -result {1 1 1}

test worst-slice-first {-40 ps on b4 beats 12.3 ps on b_fix} -body {
    set figures [skew worst_second {rise_fix=12.3 rise_b4=-40 drive_b4=1}]
    list [near [dict get $figures skew_rise_ps] -40 0.5] [near [dict get $figures skew_ps] 40 0.5]
} -result {1 1}

test worst-slice-second {-40 ps on b_fix beats 12.3 ps on b4} -body {
    set figures [skew worst_first {rise_fix=-40 rise_b4=12.3 drive_b4=1}]
    list [near [dict get $figures skew_rise_ps] -40 0.5] [near [dict get $figures skew_ps] 40 0.5]
} -result {1 1}

test worst-edge {a late falling edge on b0 beats an early one on b_fix} -body {
    set figures [skew falling {fall_fix=-20 fall_b0=55 rise_b0=5 drive_b0=1}]
    list [near [dict get $figures skew_fall_ps] 55 0.5] \
         [near [dict get $figures skew_rise_ps] 5 0.5] \
         [near [dict get $figures skew_ps] 55 0.5]
} -result {1 1 1}

test idle-slice {a slice the codes leave idle is not read} -body {
    set figures [skew idle {rise_fix=12.3 rise_b3=500 drive_b3=0 rise_half=-30 drive_half=1}]
    list [near [dict get $figures skew_rise_ps] -30 0.5] [near [dict get $figures skew_ps] 30 0.5]
} -result {1 1}

test stuck-slice {a driven slice with no edge fails every limit} -body {
    set figures [skew stuck {drive_b2=1 stuck_b2=1}]
    expr {[dict get $figures skew_ps] >= 1e9}
} -result 1

set failures $::tcltest::numTests(Failed)
file delete -force $scratch
cleanupTests
exit [expr {$failures > 0}]
