# =============================================================================
# decoupling.tcl  Hand figure of the top cell's decoupling capacitance
# =============================================================================

namespace eval ::didas::decoupling {
    variable drawn_script [file join [file dirname [file normalize [info script]]] decoupling_drawn.py]
    variable attofarad    1e-18
}

# ---------------------------------------------------------------- kit files

# The kit's MIM parameter file and Magic technology file under PDK_ROOT.
proc ::didas::decoupling::kit_files {} {
    foreach name {PDK_ROOT PDK} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "decoupling: $name is not set"
        }
    }
    set tech [file join $::env(PDK_ROOT) $::env(PDK) libs.tech]
    return [dict create \
        parameters [file join $tech combined continuous parameters_cap_nom.spice] \
        technology [file join $tech magic $::env(PDK).tech]]
}

proc ::didas::decoupling::read_text {path} {
    if {![file readable $path]} {
        error "decoupling: cannot read '$path'"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# One parameter of the kit's form {BASE+corner_factor*SHIFT}.  Every corner
# of the kit's library sets corner_factor to 1, so the value is BASE + SHIFT.
proc ::didas::decoupling::kit_parameter {text name path} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set found [regexp -all -inline -line "^\\.param\\s+$name\\s*=\\s*(.*)\$" $text]
    if {[llength $found] != 2} {
        error "decoupling: [expr {[llength $found] / 2}] lines set $name in '$path', not one"
    }
    set value [string trim [lindex $found 1]]
    if {![regexp "^\\{($number)\\s*\\+\\s*corner_factor\\s*\\*\\s*($number)\\}" $value -> base shift]} {
        error "decoupling: cannot read $name = '$value' in '$path'"
    }
    return [expr {double($base) + double($shift)}]
}

# Area density of cap_mim_m3_1 in F/um2 and its width bias in um.
proc ::didas::decoupling::mim {parameters} {
    set text [read_text $parameters]
    set density [kit_parameter $text sw_cap_mim_ca $parameters]
    set bias    [kit_parameter $text sw_cap_mim_dw $parameters]
    if {$density <= 0} {
        error "decoupling: sw_cap_mim_ca of '$parameters' is not positive"
    }
    return [dict create density $density bias [expr {$bias * 1e6}]]
}

# Densities of metal 4 over metal 3 in F/um2 and F/um, from the nominal
# variant of Magic's first extraction style, which extraction takes unless
# told otherwise.
proc ::didas::decoupling::wiring {technology} {
    variable attofarad
    set text [read_text $technology]
    set section 0
    set styles  0
    set nominal 1
    set units   ""
    set found   {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {!$section} {
            set section [expr {$first eq "extract"}]
            continue
        }
        if {$first eq "end" || ($first eq "style" && $styles > 0)} {
            break
        }
        if {$first eq "style"} {
            incr styles
            set nominal 1
        } elseif {$first eq "units" && $nominal} {
            set units [lindex $words 1]
        } elseif {$first eq "variants"} {
            set list [split [join [lrange $words 1 end] ""] ,]
            set nominal [expr {"*" in $list || "()" in $list}]
        } elseif {$nominal && $first in {defaultoverlap defaultsideoverlap}
                  && [lrange $words 1 4] eq {allm4 metal4 allm3 metal3}} {
            dict lappend found $first [lindex $words 5]
        }
    }
    if {!$section} {
        error "decoupling: no extract section in '$technology'"
    }
    if {$units ne "microns"} {
        error "decoupling: the extraction style of '$technology' is not in units of microns"
    }
    set result {}
    foreach {key kind} {overlap defaultoverlap side defaultsideoverlap} {
        set values [expr {[dict exists $found $kind] ? [dict get $found $kind] : {}}]
        if {[llength $values] != 1} {
            error "decoupling: [llength $values] nominal lines '$kind allm4 metal4 allm3 metal3' in '$technology', not one"
        }
        set value [lindex $values 0]
        if {![string is double -strict $value] || $value <= 0} {
            error "decoupling: '$kind allm4 metal4 allm3 metal3 $value' in '$technology' is no positive number"
        }
        dict set result $key [expr {$value * $attofarad}]
    }
    return $result
}

# ---------------------------------------------------------------- drawn layout

# Per output: the W and L of each MIM finger under its metal 4, and the
# area and inner edge length of that metal 4 over the ground's metal 3
# sheet, in um, read by KLayout with the core left out.
proc ::didas::decoupling::drawn {gds top core outputs ground} {
    variable drawn_script
    if {![file readable $gds]} {
        error "decoupling: cannot read '$gds'"
    }
    set command [list klayout -b -r $drawn_script -rd gds=[file normalize $gds] -rd top=$top \
                     -rd core=$core -rd outputs=[join $outputs ,] -rd ground=$ground]
    if {[catch {exec {*}$command 2>@1} printed]} {
        error "decoupling: KLayout could not read '$gds': $printed"
    }
    set result {}
    foreach output $outputs {
        dict set result $output [dict create fingers {}]
    }
    set number {[0-9]+(?:\.[0-9]+)?}
    foreach line [split [string trim $printed] \n] {
        if {[regexp "^finger (\\S+) ($number) ($number)\$" $line -> output w l]} {
            set key fingers
            set value [list $w $l]
        } elseif {[regexp "^(overlap|edge) (\\S+) ($number)\$" $line -> kind output value]} {
            set key [dict get {overlap overlap_um2 edge edge_um} $kind]
        } else {
            error "decoupling: unread line from KLayout on '$gds': '$line'"
        }
        if {![dict exists $result $output]} {
            error "decoupling: KLayout named '$output', not one of $outputs"
        }
        set figures [dict get $result $output]
        dict lappend figures $key $value
        dict set result $output $figures
    }
    dict for {output figures} $result {
        if {[llength [dict get $figures fingers]] == 0} {
            error "decoupling: no MIM finger of $output in '$gds'"
        }
        foreach key {overlap_um2 edge_um} {
            if {![dict exists $figures $key] || [llength [dict get $figures $key]] != 1} {
                error "decoupling: KLayout gave no single $key of $output on '$gds'"
            }
        }
    }
    return $result
}

# ---------------------------------------------------------------- hand figure

# Capacitance of one output in F: the fingers by the kit's area rule and
# the metal 4 over the sheet by Magic's densities, area and edge.
proc ::didas::decoupling::hand {figures mim wiring} {
    set bias [dict get $mim bias]
    set arrays 0.0
    foreach finger [dict get $figures fingers] {
        lassign $finger w l
        set arrays [expr {$arrays + [dict get $mim density] * ($w + $bias) * ($l + $bias)}]
    }
    set area [expr {[dict get $wiring overlap] * [dict get $figures overlap_um2]}]
    set edge [expr {[dict get $wiring side] * [dict get $figures edge_um]}]
    return [dict create fingers [llength [dict get $figures fingers]] arrays $arrays \
                wiring [expr {$area + $edge}] total [expr {$arrays + $area + $edge}]]
}

# Hand figures of every output of a top cell from its GDS and the kit.
proc ::didas::decoupling::figures {gds top core outputs ground parameters technology} {
    set mim [mim $parameters]
    set wiring [wiring $technology]
    set result {}
    dict for {output drawn} [drawn $gds $top $core $outputs $ground] {
        dict set result $output [hand $drawn $mim $wiring]
    }
    return $result
}

# Whether a simulated capacitance lies within a fraction of the hand figure.
proc ::didas::decoupling::agrees {simulated hand tolerance} {
    foreach {name value} [list simulated $simulated hand $hand tolerance $tolerance] {
        if {![string is double -strict $value] || $value <= 0} {
            error "decoupling: $name '$value' is no positive number"
        }
    }
    expr {abs($simulated - $hand) <= $tolerance * $hand}
}
