#!/usr/bin/env tclsh
# usage: tclsh tools/offset.tcl, from the project's root, with signoff's
# SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_VDD5 set.
# Prints offset_mv, the pin step at which the C_CAN decision flips.

# The pin moves 43.4 mV per pF of C_CAN error at tt, so a span of 0.25 pF
# covers +-10.8 mV, over three times the 3 mV limit, and seven halvings
# leave an interval of 0.17 mV, whose middle is within 0.09 mV.
namespace eval offset {
    variable steps 7
    variable span_pf 0.25
    variable runs 0
}

proc offset::fail {message} {
    return -code error -errorcode {OFFSET} $message
}

# Bisects the point where decide flips from 0 (below) to 1 (above) in
# exactly steps halvings, and returns the middle of the last interval.
proc offset::bisect {decide low high steps} {
    if {[{*}$decide $high] != 1} {
        fail "no decision 1 at the upper end $high"
    }
    if {[{*}$decide $low] != 0} {
        fail "no decision 0 at the lower end $low"
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$decide $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Value of a 'name = number' line; a missing or garbled one fails.
proc offset::figure {text name} {
    set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)" $text]
    if {[llength $found] == 0} {
        fail "no $name in the simulation's output"
    }
    set value [lindex $found end]
    if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
        fail "$name is '$value', not a number"
    }
    return $value
}

proc offset::decision {text} {
    set level [figure $text cmp_v]
    set supply [figure $text vdd_v]
    if {$level > 0.8 * $supply} {
        return 1
    }
    if {$level < 0.2 * $supply} {
        return 0
    }
    fail "comparator output $level V is no logic level"
}

proc offset::errors {text} {
    regexp -all -inline -line {^.*(?:Error|ERROR|error:|Timestep too small|aborted|no such vector).*$} $text
}

proc offset::simulate {folder name deck} {
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    set log [file join $folder $name.log]
    if {[catch {exec ngspice -b $path > $log 2>@1} message]} {
        if {![file exists $log]} {
            fail "ngspice did not run: $message"
        }
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set errors [offset::errors $text]
    if {[llength $errors]} {
        fail "$name: [lindex $errors 0] (see $log)"
    }
    return $text
}

proc offset::deck {error_pf} {
    global env
    set template [file join [file dirname [file normalize [info script]]] offset_deck.sp]
    set channel [open $template r]
    set text [read $channel]
    close $channel
    return [string map [list \
        @HEADER@ $env(SIGNOFF_HEADER) \
        @NETLIST@ $env(SIGNOFF_NETLIST) \
        @VDD@ $env(SIGNOFF_VDD) \
        @VDD5@ $env(SIGNOFF_VDD5) \
        @ERROR_PF@ $error_pf] $text]
}

proc offset::main {} {
    global env
    variable steps
    variable span_pf
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_VDD5} {
        if {![info exists env($name)] || $env($name) eq ""} {
            fail "$name is not set"
        }
    }
    set folder $env(SIGNOFF_DIR)

    # pin step for the whole span of C_CAN error, from the first run
    set text [simulate $folder step0 [deck $span_pf]]
    set mv_per_pf [expr {1e3 * [figure $text pin_step_v] / $span_pf}]
    if {$mv_per_pf <= 0} {
        fail "a C_CAN short of C_SUB gave no positive pin step ($mv_per_pf mV/pF)"
    }
    variable known
    set known($span_pf) [decision $text]

    set decide [list apply {{folder error_pf} {
        variable runs
        variable known
        if {![info exists known($error_pf)]} {
            incr runs
            set known($error_pf) [decision [simulate $folder step$runs [deck $error_pf]]]
        }
        return $known($error_pf)
    } offset} $folder]
    set flip_pf [bisect $decide -$span_pf $span_pf $steps]
    puts [format "offset_mv = %.4f" [expr {$flip_pf * $mv_per_pf}]]
    puts [format "pin_mv_per_pf = %.3f" $mv_per_pf]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch offset::main message]} {
        puts stderr "offset: $message"
        exit 1
    }
}
