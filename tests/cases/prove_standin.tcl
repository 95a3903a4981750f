# =============================================================================
# prove_standin.tcl  Stand-in ngspice for the prove tests
# =============================================================================

set deck [lindex $argv end]
set channel [open $deck r]
set lines [split [read $channel] \n]
close $channel

# fixed figures
set figures {
    idd_ua         67.0
    vref_offset_mv 0.1
    vcm_error_mv   0.1
    fug_hz         1.5e6
    pm_deg         70.0
    dc_deg         -0.3
}

# names printed as other text, or left out when the text is "missing"
set garble [expr {[info exists env(PROVE_GARBLE)] ? $env(PROVE_GARBLE) : {}}]

# samples from the deck's seed
set seed 1
foreach line $lines {
    regexp {^\.option seed=(\d+)} $line -> seed
}
proc draw {} {
    global seed
    set sum 0.0
    for {set i 0} {$i < 12} {incr i} {
        set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]
        set sum [expr {$sum + double($seed) / 2147483648}]
    }
    return [expr {$sum - 6.0}]
}

# every print and echo of the control block, each finger at 10 uS and 1 uA
foreach line $lines {
    if {![regexp {^print\s+(\S+)$} $line -> name] && ![regexp {^echo\s+"(\w+) = } $line -> name]} {
        continue
    }
    if {[regexp {\[gm\]$} $name]} {
        set value 1e-05
    } elseif {[regexp {\[id\]$} $name]} {
        set value 1e-06
    } elseif {[regexp {^(out|follower|mid)_mv_\d+$} $name -> part]} {
        set value [format %.6e [expr {[dict get {out 1.0 follower 0.5 mid 0.1} $part] * [draw]}]]
    } else {
        set value [dict get $figures $name]
    }
    if {[dict exists $garble $name]} {
        set value [dict get $garble $name]
        if {$value eq "missing"} { continue }
    }
    puts "$name = $value"
}
