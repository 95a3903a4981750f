# =============================================================================
# bench.tcl  Project benches run on a schematic at a sign-off corner
# =============================================================================

namespace eval ::didas::bench {
    variable rescap {
        nom  res_typical__cap_typical
        high res_high__cap_high
        low  res_low__cap_low
    }
    variable cells {refbuf_stage_vref refbuf_stage_vcm refbuf_divider refbuf_bias dual_refbuf_core dual_refbuf}
}

# ---------------------------------------------------------------- corner
# The kit's continuous models at the corner's process, resistor and
# capacitor corner, without mismatch unless samples are asked for.

proc ::didas::bench::header {limits corner {mismatch 0}} {
    variable rescap
    set fields [::didas::measure::corner $limits $corner]
    set combined [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set process [dict get $fields process]
    set res [expr {[dict exists $fields res] ? [dict get $fields res] : "nom"}]
    set cap [expr {[dict exists $fields cap] ? [dict get $fields cap] : "nom"}]
    if {![dict exists $rescap $res] || ![dict exists $rescap $cap]} {
        error "bench: corner '$corner' has an unknown resistor or capacitor corner"
    }
    set pair [dict get $rescap $res]
    if {$res ne $cap} {
        error "bench: corner '$corner' mixes resistor corner '$res' with capacitor corner '$cap'"
    }

    set lines [list \
        ".param MC_MM_SWITCH=$mismatch" \
        ".param MC_PR_SWITCH=0" \
        ".param corner_factor=1" \
        ".param process_mc_factor=1" \
        ".param mismatch_factor=1"]
    foreach file [list \
            continuous/parameters_fet_$process.spice \
            continuous/parameters_res_$res.spice \
            continuous/parameters_cap_$cap.spice \
            continuous/models_global.spice \
            continuous/models_fet.spice \
            continuous/models_bjt.spice \
            continuous/models_diodes.spice \
            continuous/models_resistors.spice \
            continuous/models_capacitors.spice \
            corners/$process.spice \
            corners/$process/specialized_cells.spice \
            rescap/$pair.spice \
            rescap/${pair}__lin.spice] {
        set path [file join $combined $file]
        if {![file readable $path]} {
            error "bench: the kit has no '$file' for corner '$corner'"
        }
        lappend lines ".include $path"
    }
    lappend lines ".temp [dict get $fields temp]"
    return [dict create text [join $lines \n] vdd [dict get $fields vdd] temp [dict get $fields temp]]
}

# ---------------------------------------------------------------- deck
# The bench with its netlists taken from a folder and the corner's header
# and supply put in after the title line.  Each entry of values replaces
# the default of the bench's own .param line of that name.

proc ::didas::bench::deck {bench netlists header {values {}}} {
    variable cells
    if {![file readable $bench]} {
        error "bench: cannot read bench '$bench'"
    }
    set channel [open $bench r]
    set text [read $channel]
    close $channel

    set found 0
    set replaced {}
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\.include\s+xschem/(\S+)\.spice\s*$} $line -> cell]} {
            if {$cell ni $cells} {
                error "bench: '$bench' includes an unknown cell '$cell'"
            }
            set path [file join $netlists $cell.spice]
            if {![file readable $path]} {
                error "bench: no netlist of '$cell' in '$netlists'"
            }
            set line ".include [file normalize $path]"
            incr found
        } elseif {[regexp {^\.param\s+vdd\s*=} $line]} {
            set line ".param vdd=[dict get $header vdd]"
        } elseif {[regexp {^\.param\s+(\w+)\s*=} $line -> name] && [dict exists $values $name]} {
            set line ".param $name=[dict get $values $name]"
            dict set replaced $name 1
        }
        lappend lines $line
    }
    if {$found == 0} {
        error "bench: '$bench' includes no netlist"
    }
    dict for {name value} $values {
        if {![dict exists $replaced $name]} {
            error "bench: '$bench' has no .param $name to set to '$value'"
        }
    }
    return [join [linsert $lines 1 [dict get $header text]] \n]
}

# ---------------------------------------------------------------- jobs
# One job a corner: its folder under work and its deck written there.

proc ::didas::bench::jobs {bench netlists limits corners work {mismatch 0} {values {}}} {
    set result {}
    foreach corner $corners {
        set folder [file join $work $corner]
        file delete -force $folder
        file mkdir $folder
        set path [file join $folder deck.sp]
        set channel [open $path w]
        puts $channel [deck $bench $netlists [header $limits $corner $mismatch] $values]
        close $channel
        lappend result [dict create deck $path folder $folder corner $corner]
    }
    return $result
}
