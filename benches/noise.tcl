#!/usr/bin/env tclsh
# =============================================================================
# noise.tcl  Runs noise.sp with thermal noise on every res_xhigh_po body
# =============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root didas]
package require didas

namespace eval ::noise {
    variable template [file join $root benches noise.sp]
    variable sources  [file join $root benches res_xhigh_po_noise.spice]
    variable figures  {vref_uvrms vcm_uvrms}
}

# ---------------------------------------------------------------- netlist
# Each logical line as its physical lines and their joined text

proc ::noise::logical_lines {text} {
    set result {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $result] > 0} {
            lassign [lindex $result end] physical joined
            lset result end [list [concat $physical [list $line]] "$joined [string range $line 1 end]"]
        } else {
            lappend result [list [list $line] $line]
        }
    }
    return $result
}

# One res_xhigh_po instance as name, r0, r1, width, length and count (its
# m).  mult enters the kit's model only through mismatch, so it takes no
# part in the noise.
proc ::noise::body {text} {
    set fail [list error "cannot parse the res_xhigh_po line '[string trim $text]'"]

    # nodes, model and parameters
    regsub -all {\s*=\s*} [string trim $text] = text
    set words [regexp -all -inline {\S+} $text]
    set positional {}
    set parameters {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            lappend parameters $word
        } elseif {[llength $parameters] > 0} {
            {*}$fail
        } else {
            lappend positional $word
        }
    }
    set name [lindex $words 0]
    if {![regexp -nocase {^x[^=]*$} $name] || [llength $positional] != 4} {
        {*}$fail
    }
    lassign $positional r0 r1 sub model
    if {![regexp -nocase {^sky130_fd_pr__res_xhigh_po(?:_(\d+)p(\d+))?$} $model -> units fraction]} {
        {*}$fail
    }

    # parameters
    set values {}
    foreach parameter $parameters {
        lassign [split $parameter =] key value
        set key [string tolower $key]
        if {$key ni {l w mult m} || [dict exists $values $key]} {
            {*}$fail
        }
        if {![string is double -strict $value] || $value <= 0} {
            {*}$fail
        }
        dict set values $key $value
    }
    if {![dict exists $values l]} {
        {*}$fail
    }
    if {![dict exists $values m]} {
        dict set values m 1
    }
    if {$units ne ""} {
        if {[dict exists $values w]} { {*}$fail }
        set width $units.$fraction
    } elseif {[dict exists $values w]} {
        set width [dict get $values w]
    } else {
        {*}$fail
    }
    set count [dict get $values m]
    if {![string is integer -strict $count]} {
        error "the res_xhigh_po line '[string trim $text]' has m=$count, which no whole number of noise sources matches"
    }
    return [dict create name $name r0 $r0 r1 $r1 width $width length [dict get $values l] count $count]
}

# The netlist with a res_xhigh_po_noise after each body, N of them for m=N,
# as a dict of text and bodies (the number of sources)
proc ::noise::with_sources {text} {
    set lines [logical_lines $text]
    set names {}
    foreach line $lines {
        if {[regexp {^\s*(\S+)} [lindex $line 1] -> first]} {
            lappend names [string tolower $first]
        }
    }

    set result {}
    set bodies 0
    foreach line $lines {
        lassign $line physical joined
        lappend result {*}$physical
        set trimmed [string trim $joined]
        if {[string index $trimmed 0] eq "*" || ![regexp -nocase {res_xhigh_po} $trimmed]} {
            continue
        }
        set body [body $trimmed]
        set count [dict get $body count]
        for {set i 1} {$i <= $count} {incr i} {
            set name "Xnoise_[dict get $body name]"
            if {$count > 1} { append name _$i }
            if {[string tolower $name] in $names} {
                error "the noise source $name would take the name of an instance of the netlist"
            }
            lappend result [format "%s %s %s res_xhigh_po_noise w=%s l=%s" $name \
                                [dict get $body r0] [dict get $body r1] [dict get $body width] [dict get $body length]]
            incr bodies
        }
    }
    if {$bodies == 0} {
        error "the netlist holds no res_xhigh_po body, so there is no noise to add"
    }
    return [dict create text [join $result \n] bodies $bodies]
}

# ---------------------------------------------------------------- deck
# The corner's header goes after the title and the netlist with the sources
# in place of the deck's includes.  The deck's own .param vdd is left out,
# because a second definition would override the header's.

proc ::noise::deck {template header netlist} {
    variable sources
    set lines [split $template \n]
    set result [list [lindex $lines 0] ".include \"$header\""]
    set included 0
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+xschem/} $line]} {
            if {!$included} {
                lappend result ".include \"$netlist\"" ".include \"$sources\""
            }
            set included 1
        } elseif {![regexp -nocase {^\.param\s+vdd\s*=} $line]} {
            lappend result $line
        }
    }
    if {!$included} {
        error "the deck includes no netlist"
    }
    return [join $result \n]
}

# ---------------------------------------------------------------- running

proc ::noise::slurp {path} {
    if {![file readable $path]} {
        error "cannot read '$path'"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::noise::spit {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc ::noise::main {} {
    variable template
    variable figures
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} {
            error "$name is not set; sign-off runs this script"
        }
    }
    set folder [file normalize $::env(SIGNOFF_DIR)]
    set header [file normalize $::env(SIGNOFF_HEADER)]
    if {![file readable $header]} {
        error "cannot read the header '$header'"
    }

    # netlist and deck
    set noisy [with_sources [slurp $::env(SIGNOFF_NETLIST)]]
    set netlist [file join $folder cells_noise.spice]
    spit $netlist "* Written by benches/noise.tcl: the cells with [dict get $noisy bodies] res_xhigh_po_noise sources\n[dict get $noisy text]"
    set path [file join $folder noise.sp]
    spit $path [::noise::deck [slurp $template] $header $netlist]

    # simulation
    if {[catch {::didas::measure::ngspice $path $folder} output]} {
        set log [file join $folder ngspice.out]
        set causes {}
        if {[file readable $log]} {
            set causes [regexp -all -inline -line -nocase {^.*(?:error|undefined|fatal|singular|too small).*$} [slurp $log]]
        }
        if {[llength $causes] == 0} { set causes [list $output] }
        error "ngspice failed: [join [lrange $causes 0 1] {; }]; see $log"
    }

    # checks and figures
    if {[info exists ::env(SIGNOFF_TEMP)]} {
        foreach {- temperature} [regexp -all -inline {Doing analysis at TEMP = (\S+)} $output] {
            if {abs($temperature - $::env(SIGNOFF_TEMP)) > 0.01} {
                error "the deck ran at $temperature C, not at the corner's $::env(SIGNOFF_TEMP) C"
            }
        }
    }
    if {[string match "*Transient op finished*" $output]} {
        puts "note: the operating point converged only by the transient fallback"
    }
    dict for {name value} [::didas::measure::parse $output $figures] {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::noise::main} message]} {
        puts stderr "noise.tcl: $message"
        exit 1
    }
}
