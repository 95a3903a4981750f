#!/usr/bin/env tclsh
# =============================================================================
# run.tcl  Runs the review decks over their corners
# =============================================================================

set script [file normalize [info script]]
set here   [file dirname $script]
set root   [file dirname [file dirname $here]]
lappend auto_path [file join $root didas]
package require didas

set models   [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set limits   [file join $root signoff dual_refbuf.limits.toml]
set work     [file join $root build review]
set parallel 4
set step     20n

# the first-cut stages that the review ran on
set netlists [file join $work netlists]
file mkdir $netlists
::didas::schematic::write_all [::didas::sizing::read [file join $here first_cut.tcl]] \
    benches/review/first_cut.tcl $netlists

# ---------------------------------------------------------------- cases
# deck, stage and printed figures of each case

set cases {
    vcm_sink_load {
        deck   vcm_sink_load.sp
        stage  refbuf_stage_vcm
        names  {i4_ua residual_low_mv peak_low_mv drift_low_mv
                residual_high_mv peak_high_mv drift_high_mv residual_worse_mv}
    }
    vref_sar_load {
        deck   vref_sar_load.sp
        stage  refbuf_stage_vref
        names  {level_binary_mv residual_binary_mv drift_binary_mv
                level_full_mv residual_full_mv drift_full_mv}
    }
    vref_loaded_offset {
        deck   vref_loaded_offset.sp
        stage  refbuf_stage_vref
        names  {unloaded_mv i4_ua final_5_mv final_6_mv final_7_mv final_8_mv
                loaded_mv shift_mv mean_shift_mv}
    }
}

# case, corner, maximum step
set runs [list \
    [list vcm_sink_load      tt      $step] \
    [list vcm_sink_load      ss_cold $step] \
    [list vcm_sink_load      ss_hot  $step] \
    [list vcm_sink_load      ss_hot  10n] \
    [list vref_sar_load      tt      $step] \
    [list vref_sar_load      ss_hot  $step] \
    [list vref_loaded_offset ss_hot  $step]]

# ---------------------------------------------------------------- one run

proc label {corner maximum} {
    if {$maximum eq $::step} { return $corner }
    return $corner-$maximum
}

proc run {case corner maximum} {
    set fields [::didas::measure::corner $::limits $corner]
    set label  [label $corner $maximum]
    set folder [file join $::work $case $label]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $::here [dict get $::cases $case deck]] r]
    set text [read $channel]
    close $channel
    set netlist [file join $::netlists [dict get $::cases $case stage].spice]
    set text [string map [list @MODELS@ $::models @PROCESS@ [dict get $fields process] \
        @NETLIST@ $netlist @TEMP@ [dict get $fields temp] @VDD@ [dict get $fields vdd] \
        @STEP@ $maximum] $text]
    set deck [file join $folder deck.sp]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    set names [dict get $::cases $case names]
    set figures [::didas::measure::parse [::didas::measure::ngspice $deck $folder] $names]
    foreach name $names {
        puts "$case $label $name = [dict get $figures $name]"
    }
}

if {[lindex $argv 0] eq "-one"} {
    if {[catch {run {*}[lrange $argv 1 end]} message]} {
        puts stderr "run.tcl: $message"
        exit 1
    }
    exit 0
}

# ---------------------------------------------------------------- all runs
# one child process per run

proc start {index} {
    set command [list [info nameofexecutable] $::script -one {*}[lindex $::runs $index]]
    set channel [open |[concat $command {2>@1}] r]
    fconfigure $channel -blocking 0
    set ::output($index) {}
    fileevent $channel readable [list collect $index $channel]
    incr ::running
}

proc collect {index channel} {
    append ::output($index) [read $channel]
    if {![eof $channel]} { return }
    fconfigure $channel -blocking 1
    if {[catch {close $channel}]} {
        set ::failed($index) 1
    }
    incr ::running -1
    incr ::finished
}

set started  [clock milliseconds]
set running  0
set finished 0
set next     0
while {$finished < [llength $runs]} {
    while {$running < $parallel && $next < [llength $runs]} {
        start $next
        incr next
    }
    vwait finished
}

set status 0
set values {}
for {set index 0} {$index < [llength $runs]} {incr index} {
    puts -nonewline $output($index)
    if {[info exists failed($index)]} {
        puts stderr "run.tcl: run '[lindex $runs $index]' failed"
        set status 1
        continue
    }
    foreach line [split $output($index) \n] {
        if {[regexp {^(\S+) (\S+) (\S+) = (\S+)$} $line -> case label name value]} {
            dict set values $case $label $name $value
        }
    }
}

# ---------------------------------------------------------------- derived
# residual change on halving the step, n UT ln(1 + Iavg/I4) at 398 K

if {$status == 0} {
    set coarse [dict get $values vcm_sink_load ss_hot residual_worse_mv]
    set fine   [dict get $values vcm_sink_load ss_hot-10n residual_worse_mv]
    set change [expr {100.0 * ($fine - $coarse) / $coarse}]
    puts "vcm_sink_load ss_hot step_change_percent = [format %.2f $change]"

    set thermal [expr {1.380649e-23 * 398.15 / 1.602176634e-19}]
    set average [expr {5.12e-12 * 1.0 / 5e-6}]
    set shift   [expr {-1.3 * $thermal * log(1.0 + $average / 18e-6) * 1e3}]
    puts "vref_loaded_offset ss_hot hand_shift_mv = [format %.4f $shift]"
}
puts "run.tcl: [llength $runs] runs in [expr {([clock milliseconds] - $started) / 1000.0}] s"
exit $status
