# =============================================================================
# tables.tcl  gm/ID tables of the 5 V FETs and their lookup
# =============================================================================

namespace eval ::didas::tables {
    variable kit             sky130A
    variable devices         {nfet_g5v0d10v5 pfet_g5v0d10v5}
    variable temperatures    {-40 27 125}

    # Length bin edges in um, the lmin and lmax of the kit's
    # nfet_g5v0d10v5 and pfet_g5v0d10v5 model cards.  Both devices share
    # them, and a length on an edge takes whichever bin its rounding picks.
    variable edges           {0.5 0.6 0.8 1 2 4 8 20 100}

    # sampled lengths in um, at least two inside each bin that the sizing uses
    variable lengths         {1.1 1.5 1.9 2.1 3 3.9 4.1 6 7.9 8.1 12 16}
    variable vds             {0.1 0.2 0.4 0.7 1.2 2.0 3.3}
    variable vsb             {0 0.5 1.0 1.5 2.0}
    variable vgs_step        0.025
    variable vgs_stop        3.3
    variable width           10
    variable current_floor   1e-10
    variable columns         {l vds vsb vgs id_w gm_w gmb_w gds_w cgg_w cgs_w cgd_w vth}
    variable parameters      {id gm gmbs gds cgg cgs cgd cgso cgdo cgbo vth}
    variable keys            {device corner temperature width length vds vsb vgs columns}

    # bias of the .op check
    variable probes {
        nfet_g5v0d10v5 {length 3 vds 1.2 vsb 1.0 gm_id 12}
        pfet_g5v0d10v5 {length 3 vds 0.7 vsb 0.5 gm_id 15}
    }
    variable probe_supply    3.3
    variable probe_frequency 1e5
    variable limit_percent   2.0

    variable runs            0
    variable cache           {}
    variable partial         .partial
}

# ---------------------------------------------------------------- kit

proc ::didas::tables::library {} {
    variable kit
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "tables: PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) $kit libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        error "tables: cannot read the model library '$path'"
    }
    return $path
}

proc ::didas::tables::corners {} {
    variable kit
    dict get $::didas::datasheet::corners $kit
}

proc ::didas::tables::known_corner {corner} {
    variable kit
    if {$corner ni [corners]} {
        error "tables: corner '$corner' is not a process corner of $kit ([join [corners] {, }])"
    }
}

proc ::didas::tables::known_device {device} {
    variable devices
    if {$device ni $devices} {
        error "tables: device '$device' has no table, only [join $devices { and }]"
    }
}

proc ::didas::tables::celsius {temperature} {
    if {![::didas::datasheet::is_number $temperature]} {
        error "tables: temperature '$temperature' is not a number"
    }
    if {$temperature == round($temperature)} {
        return [expr {int(round($temperature))}]
    }
    return [format %g $temperature]
}

proc ::didas::tables::name {device corner temperature} {
    return "${device}_${corner}_[celsius $temperature].table"
}

# The kit's instance form, as the schematic writer places it.
proc ::didas::tables::instance {label drain gate source bulk device length} {
    variable width
    set area      [format %g [expr {0.29 * $width}]]
    set perimeter [format %g [expr {2 * $width + 0.58}]]
    set squares   [format %g [expr {0.29 / $width}]]
    return "$label $drain $gate $source $bulk sky130_fd_pr__$device L=$length W=$width nf=1\
ad=$area as=$area pd=$perimeter ps=$perimeter nrd=$squares nrs=$squares sa=0 sb=0 sd=0"
}

proc ::didas::tables::inner {label device} {
    return "@m.[string tolower $label].msky130_fd_pr__$device"
}

# ---------------------------------------------------------------- grid

proc ::didas::tables::vgs_grid {} {
    variable vgs_step
    variable vgs_stop
    set count [expr {int(round($vgs_stop / $vgs_step))}]
    set grid {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend grid [format %.4g [expr {$i * $vgs_step}]]
    }
    return $grid
}

proc ::didas::tables::label {device index} {
    return "X[string toupper [string index $device 0]]$index"
}

proc ::didas::tables::vectors {device} {
    variable lengths
    variable parameters
    set names {}
    for {set i 0} {$i < [llength $lengths]} {incr i} {
        set inner [inner [label $device $i] $device]
        foreach parameter $parameters {
            lappend names "$inner\[$parameter\]"
        }
    }
    return $names
}

# ---------------------------------------------------------------- deck
# Both devices of one corner share a deck.  The pfet sees the nfet's node
# voltages through VCVS of gain -1, so one sweep drives both and every pfet
# voltage in the table is a magnitude.  The temperature changes inside the
# run, which gives the same figures as one run per temperature.

proc ::didas::tables::deck {corner temperatures} {
    variable devices
    variable lengths
    variable vds
    variable vsb
    variable vgs_step
    variable vgs_stop
    set text "* didas tables $corner\n.lib [library] $corner\n\n"
    append text "vgate  g  0 0\nvdrain d  0 [lindex $vds 0]\nvbulk  b  0 0\n"
    append text "egate  gp 0 g 0 -1\nedrain dp 0 d 0 -1\nebulk  bp 0 b 0 -1\n\n"
    for {set i 0} {$i < [llength $lengths]} {incr i} {
        set length [lindex $lengths $i]
        append text [instance [label nfet_g5v0d10v5 $i] d g 0 b nfet_g5v0d10v5 $length] \n
        append text [instance [label pfet_g5v0d10v5 $i] dp gp 0 bp pfet_g5v0d10v5 $length] \n
    }
    append text "\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\nset appendwrite\n"
    append text "save v(d) v(b)\n"
    foreach device $devices {
        append text "save [join [vectors $device]]\n"
    }
    foreach temperature $temperatures {
        append text "option temp=$temperature\n"
        append text "foreach bias $vsb\nalter vbulk = -\$bias\n"
        append text "foreach drain $vds\nalter vdrain = \$drain\n"
        append text "dc vgate 0 $vgs_stop $vgs_step\n"
        foreach device $devices {
            append text "wrdata ${device}_[celsius $temperature].dat v(d) v(b) [join [vectors $device]]\n"
        }
        append text "end\nend\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# ---------------------------------------------------------------- sweeps
# Reads one wrdata file of a device and temperature.  Blocks come VSB
# outer, VDS inner, each a VGS sweep.  Returns a dict from "length vds
# vsb" indices to the table rows of that curve, without the grid columns.

proc ::didas::tables::sweeps {path device} {
    variable lengths
    variable vds
    variable vsb
    variable width
    variable parameters
    if {![file readable $path]} {
        error "tables: ngspice wrote no sweep file '$path'"
    }
    set channel [open $path r]
    set lines [split [string trimright [::read $channel] \n] \n]
    close $channel

    set header  [concat v-sweep v(d) v(b) [vectors $device]]
    set grid    [vgs_grid]
    set count   [llength $grid]
    set fields  [llength $header]
    set stride  [llength $parameters]
    set format  [string repeat "%g " $fields]
    set wanted  [expr {[llength $vds] * [llength $vsb] * ($count + 1)}]
    if {[llength $lines] != $wanted} {
        error "tables: '$path' holds [llength $lines] lines, not $wanted"
    }
    set curves {}
    set number 0
    foreach bias_index [indices [llength $vsb]] {
        foreach drain_index [indices [llength $vds]] {
            set line [lindex $lines $number]
            incr number
            if {[catch {lrange $line 0 end} names] || $names ne $header} {
                error "tables: '$path' line $number is not the header of a sweep"
            }
            set drain [lindex $vds $drain_index]
            set bias  [lindex $vsb $bias_index]
            set block [lrepeat [llength $lengths] {}]
            for {set row 0} {$row < $count} {incr row} {
                set line [lindex $lines $number]
                incr number
                set values [scan $line $format]
                if {[catch {llength $line} size] || $size != $fields || [lindex $values end] eq "" \
                        || [regexp -nocase {nan|inf} $line]} {
                    numbers $path $number $line $fields
                }
                lassign $values gate drain_seen bulk_seen
                if {abs($gate - [lindex $grid $row]) > 1e-6 || abs($drain_seen - $drain) > 1e-6 \
                        || abs($bulk_seen + $bias) > 1e-6} {
                    error "tables: '$path' line $number is at VGS $gate, VDS $drain_seen, VB $bulk_seen,\
not at VGS [lindex $grid $row], VDS $drain, VB -$bias"
                }
                for {set i 0} {$i < [llength $lengths]} {incr i} {
                    set first [expr {3 + $stride * $i}]
                    lassign [lrange $values $first [expr {$first + $stride - 1}]] \
                        id gm gmbs gds cgg cgs cgd cgso cgdo cgbo vth
                    lset block $i end+1 [format "%.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e" \
                        [expr {$id / $width}] [expr {$gm / $width}] [expr {$gmbs / $width}] \
                        [expr {$gds / $width}] [expr {($cgg + $cgso + $cgdo + $cgbo) / $width}] \
                        [expr {($cgso - $cgs) / $width}] [expr {($cgdo - $cgd) / $width}] $vth]
                }
            }
            for {set i 0} {$i < [llength $lengths]} {incr i} {
                dict set curves "$i $drain_index $bias_index" [lindex $block $i]
            }
        }
    }
    return $curves
}

proc ::didas::tables::numbers {path number line fields} {
    if {[catch {llength $line} size]} {
        error "tables: '$path' line $number is garbled"
    }
    if {$size != $fields} {
        error "tables: '$path' line $number holds $size fields, not $fields"
    }
    foreach value $line {
        if {![::didas::datasheet::is_number $value]} {
            error "tables: '$path' line $number holds '$value', not a number"
        }
    }
    error "tables: '$path' line $number holds a field that is not a number"
}

proc ::didas::tables::indices {count} {
    set result {}
    for {set i 0} {$i < $count} {incr i} { lappend result $i }
    return $result
}

# ---------------------------------------------------------------- writing

proc ::didas::tables::write {path device corner temperature curves} {
    variable lengths
    variable vds
    variable vsb
    variable width
    variable columns
    set channel [open $path w]
    puts $channel "# [name $device $corner $temperature]  Didas device table per um of width"
    puts $channel "# ID/W in A/um, gm, gmb and gds per W in S/um, capacitances per W in F/um, L in um."
    puts $channel "# cgg holds the overlaps, cgs and cgd are -dQg/dVs and -dQg/dVd with their overlap."
    if {[string match p* $device]} {
        puts $channel "# pfet: vgs, vds and vth are magnitudes, vsb is the bulk above the source."
    }
    puts $channel "device      $device"
    puts $channel "corner      $corner"
    puts $channel "temperature [celsius $temperature]"
    puts $channel "width       $width"
    puts $channel "length      $lengths"
    puts $channel "vds         $vds"
    puts $channel "vsb         $vsb"
    puts $channel "vgs         [vgs_grid]"
    puts $channel "columns     $columns"
    set grid [vgs_grid]
    for {set i 0} {$i < [llength $lengths]} {incr i} {
        for {set d 0} {$d < [llength $vds]} {incr d} {
            for {set b 0} {$b < [llength $vsb]} {incr b} {
                set prefix "[lindex $lengths $i] [lindex $vds $d] [lindex $vsb $b]"
                foreach gate $grid row [dict get $curves "$i $d $b"] {
                    puts $channel "$prefix $gate $row"
                }
            }
        }
    }
    close $channel
}

# ---------------------------------------------------------------- building
# One ngspice run per corner, in its own folder, with every temperature.
# sweep writes the tables under partial names and publish renames them once
# the step has passed its checks, so a failed step leaves no table behind,
# whole or partial.  Both return the finished names.

proc ::didas::tables::sweep {folder workers {corners_built {}} {temperatures_built {}}} {
    variable devices
    variable temperatures
    variable runs
    variable partial
    if {![string is entier -strict $workers] || $workers < 1} {
        error "tables: the worker count must be a whole number of 1 or more, not '$workers'"
    }
    if {$corners_built eq ""}      { set corners_built [corners] }
    if {$temperatures_built eq ""} { set temperatures_built $temperatures }
    foreach corner $corners_built { known_corner $corner }
    set temperatures_built [lmap temperature $temperatures_built { celsius $temperature }]
    library

    set paths {}
    set targets {}
    foreach corner $corners_built {
        foreach temperature $temperatures_built {
            foreach device $devices {
                set path [file join $folder [name $device $corner $temperature]]
                lappend targets [list $device $corner $temperature $path]
                lappend paths $path
            }
        }
    }
    file mkdir $folder
    discard $paths

    set status [catch {
        set jobs {}
        foreach corner $corners_built {
            set run [file join $folder runs $corner]
            file delete -force $run
            file mkdir $run
            set deck [file join $run tables.spice]
            set channel [open $deck w]
            puts -nonewline $channel [deck $corner $temperatures_built]
            close $channel
            lappend jobs [dict create deck $deck folder $run]
        }
        incr runs [llength $jobs]
        ::didas::pool::run $jobs $workers

        foreach target $targets {
            lassign $target device corner temperature path
            set curves [sweeps [file join $folder runs $corner ${device}_$temperature.dat] $device]
            write $path$partial $device $corner $temperature $curves
        }
        foreach corner $corners_built {
            file delete {*}[glob -nocomplain -directory [file join $folder runs $corner] *.dat]
        }
    } message options]
    if {$status} {
        discard $paths
        return -options $options $message
    }
    return $paths
}

proc ::didas::tables::publish {paths} {
    variable partial
    foreach path $paths {
        file rename -force -- $path$partial $path
    }
    return $paths
}

proc ::didas::tables::discard {paths} {
    variable partial
    foreach path $paths {
        file delete -force -- $path $path$partial
    }
}

proc ::didas::tables::build {folder workers {corners_built {}} {temperatures_built {}}} {
    publish [sweep $folder $workers $corners_built $temperatures_built]
}

# ---------------------------------------------------------------- reading
# Returns a table as a dict of its header keys and its curves, each curve a
# dict from column to values along VGS, keyed by "length vds vsb" indices.

proc ::didas::tables::read {path} {
    variable keys
    variable columns
    if {![file readable $path]} {
        error "tables: cannot read table '$path'"
    }
    set channel [open $path r]
    set lines [split [string trimright [::read $channel] \n] \n]
    close $channel

    set table {}
    set number 0
    foreach line $lines {
        incr number
        if {[string index $line 0] eq "#"} { continue }
        if {![regexp {^(\w+)\s+(.*)$} $line -> key value]} {
            error "tables: '$path' line $number is not a header line"
        }
        set expected [lindex $keys [dict size $table]]
        if {$key ne $expected} {
            error "tables: '$path' line $number holds '$key', not '$expected'"
        }
        dict set table $key [string trim $value]
        if {$key eq "columns"} { break }
    }
    if {[dict size $table] != [llength $keys]} {
        error "tables: '$path' ends in its header"
    }
    known_device [dict get $table device]
    known_corner [dict get $table corner]
    foreach key {temperature width length vds vsb vgs} {
        set values [dict get $table $key]
        if {[llength $values] == 0} {
            error "tables: '$path' lists no $key"
        }
        set previous ""
        foreach value $values {
            if {![::didas::datasheet::is_number $value]} {
                error "tables: '$path' lists '$value' for $key, not a number"
            }
            if {$previous ne "" && $value <= $previous} {
                error "tables: '$path' lists $key values that do not rise"
            }
            set previous $value
        }
    }
    foreach length [dict get $table length] {
        set problem [off_bins $length]
        if {$problem ne ""} {
            error "tables: '$path' lists length $length um, which $problem"
        }
    }
    if {[llength [dict get $table temperature]] != 1 || [llength [dict get $table width]] != 1} {
        error "tables: '$path' lists more than one temperature or width"
    }
    foreach key {length vds vsb vgs} {
        if {[llength [dict get $table $key]] < 2} {
            error "tables: '$path' lists fewer than two values of $key"
        }
    }
    set listed [dict get $table columns]
    foreach column $columns {
        if {$column ni $listed} {
            error "tables: '$path' line $number has no column '$column'"
        }
    }
    if {$listed ne $columns} {
        error "tables: '$path' line $number lists the columns '$listed', not '$columns'"
    }

    set lengths    [dict get $table length]
    set drains     [dict get $table vds]
    set biases     [dict get $table vsb]
    set gates      [dict get $table vgs]
    set fields     [llength $columns]
    set format     [string repeat "%g " $fields]
    set quantities [lrange $columns 4 end]
    set body       [lrange $lines $number end]
    set wanted     [expr {[llength $lengths] * [llength $drains] * [llength $biases] * [llength $gates]}]
    if {[llength $body] != $wanted} {
        error "tables: '$path' holds [llength $body] rows, not the $wanted of its grid"
    }
    set curves {}
    set row 0
    for {set i 0} {$i < [llength $lengths]} {incr i} {
        for {set d 0} {$d < [llength $drains]} {incr d} {
            for {set b 0} {$b < [llength $biases]} {incr b} {
                set curve {}
                foreach gate $gates {
                    set line [lindex $body $row]
                    incr row
                    set at [expr {$number + $row}]
                    set values [scan $line $format]
                    if {[catch {llength $line} size] || $size != $fields || [lindex $values end] eq "" \
                            || [regexp -nocase {nan|inf} $line]} {
                        numbers $path $at $line $fields
                    }
                    set point [list [lindex $lengths $i] [lindex $drains $d] [lindex $biases $b] $gate]
                    foreach seen [lrange $values 0 3] value $point {
                        if {abs($seen - $value) > 1e-9 * max(1.0, abs($value))} {
                            error "tables: '$path' line $at is at L, VDS, VSB, VGS\
'[lrange $line 0 3]', not '$point'"
                        }
                    }
                    foreach quantity $quantities value [lrange $values 4 end] {
                        dict lappend curve $quantity $value
                    }
                }
                foreach quantity {id_w gm_w gds_w cgg_w} {
                    foreach value [dict get $curve $quantity] {
                        if {$value < 0} {
                            error "tables: '$path' holds a negative $quantity in the curve at\
L [lindex $lengths $i] um, VDS [lindex $drains $d] V, VSB [lindex $biases $b] V"
                        }
                    }
                }
                dict set curves "$i $d $b" $curve
            }
        }
    }
    dict set table curves $curves
    return $table
}

# ---------------------------------------------------------------- cache

proc ::didas::tables::cached {path} {
    variable cache
    if {![file readable $path]} {
        error "tables: cannot read table '$path'"
    }
    set stamp [list [file mtime $path] [file size $path]]
    if {![dict exists $cache $path] || [dict get $cache $path stamp] ne $stamp} {
        dict set cache $path [dict create stamp $stamp table [read $path]]
    }
    return [dict get $cache $path table]
}

# Every table of the kit's corners and of the temperatures must be there
# under its finished name.  Tables that still carry the partial name come
# from a step that failed or has not passed its checks, and are refused.

proc ::didas::tables::load {folder} {
    variable devices
    variable temperatures
    variable partial
    set paths {}
    set missing {}
    foreach corner [corners] {
        foreach temperature $temperatures {
            foreach device $devices {
                set path [file join $folder [name $device $corner $temperature]]
                if {[file isfile $path]} { lappend paths $path } else { lappend missing [file tail $path] }
            }
        }
    }
    if {[llength $paths] == 0} {
        set partials [glob -nocomplain -directory $folder *.table$partial]
        if {[llength $partials] > 0} {
            error "tables: folder '$folder' holds no table, only [llength $partials] partial tables\
of a didas tables step that did not pass its checks"
        }
        error "tables: folder '$folder' holds no table"
    }
    if {[llength $missing] > 0} {
        error "tables: folder '$folder' holds [llength $paths] of its [expr {[llength $paths] + [llength $missing]}]\
tables, without [lindex $missing 0]"
    }
    foreach path $paths { cached $path }
    return $paths
}

# suffix names a table that still carries its partial name, for the check
# before publish.
proc ::didas::tables::table {folder device corner temperature {suffix ""}} {
    known_device $device
    known_corner $corner
    set path [file join $folder [name $device $corner $temperature]]$suffix
    if {![file exists $path]} {
        set built [lsort [glob -nocomplain -tails -directory $folder "${device}_${corner}_*.table$suffix"]]
        error "tables: no table of $device at $corner and [celsius $temperature] C in '$folder'\
(found: [expr {[llength $built] ? [join $built {, }] : "none"}])"
    }
    return [cached $path]
}

# ---------------------------------------------------------------- model bins
# A length within 1e-9 um of an edge or outside the outer edges lies in no
# bin.  off_bins says why, or gives an empty string for a length inside.

proc ::didas::tables::off_bins {length} {
    variable edges
    set touching {}
    for {set i 0} {$i < [llength $edges]} {incr i} {
        if {abs($length - [lindex $edges $i]) <= 1e-9} {
            if {$i > 0} {
                lappend touching "[lindex $edges $i-1] to [lindex $edges $i] um"
            }
            if {$i < [llength $edges] - 1} {
                lappend touching "[lindex $edges $i] to [lindex $edges $i+1] um"
            }
        }
    }
    if {[llength $touching] == 1} {
        return "is on an edge of the model bin [lindex $touching 0]"
    }
    if {[llength $touching] == 2} {
        return "is on the edge between the model bins [join $touching { and }]"
    }
    if {$length < [lindex $edges 0] || $length > [lindex $edges end]} {
        return "is outside the model bins, [lindex $edges 0] to [lindex $edges end] um"
    }
    return ""
}

# The lower and upper edge of the bin that holds a length.
proc ::didas::tables::bin {length} {
    variable edges
    if {![::didas::datasheet::is_number $length]} {
        error "tables: length '$length' is not a number"
    }
    set problem [off_bins $length]
    if {$problem ne ""} {
        error "tables: length $length um $problem"
    }
    for {set i 1} {$length > [lindex $edges $i]} {incr i} {}
    return [list [lindex $edges $i-1] [lindex $edges $i]]
}

# The first and last sampled length of each bin that the samples reach,
# in rising order.
proc ::didas::tables::spans {samples} {
    set bins {}
    foreach length $samples {
        dict lappend bins [bin $length] $length
    }
    set result {}
    dict for {range inside} $bins {
        lappend result [list [lindex $inside 0] [lindex $inside end]]
    }
    return $result
}

# bracket for a length, between the samples of its own bin only.  The
# index counts in the whole list of samples.
proc ::didas::tables::bracket_length {samples length} {
    lassign [bin $length] low high
    set first ""
    set inside {}
    for {set i 0} {$i < [llength $samples]} {incr i} {
        set sample [lindex $samples $i]
        if {$sample > $low && $sample < $high} {
            if {$first eq ""} { set first $i }
            lappend inside $sample
        }
    }
    if {[llength $inside] == 0} {
        error "tables: length $length um is in the model bin $low to $high um, where the table has no length"
    }
    if {$length < [lindex $inside 0] || $length > [lindex $inside end]} {
        error "tables: length $length um is outside the table's [lindex $inside 0] to [lindex $inside end] um\
in the model bin $low to $high um"
    }
    if {[llength $inside] == 1} {
        return [list $first 0.0]
    }
    lassign [bracket $inside $length length um] index fraction
    return [list [expr {$first + $index}] $fraction]
}

# ---------------------------------------------------------------- lookup
# The neighbours of a value on a rising grid and the weight of the upper
# one.  A value past either end is an error naming the quantity.

proc ::didas::tables::bracket {grid value quantity unit} {
    if {![::didas::datasheet::is_number $value]} {
        error "tables: $quantity '$value' is not a number"
    }
    set low  [lindex $grid 0]
    set high [lindex $grid end]
    if {$value < $low || $value > $high} {
        error "tables: $quantity $value $unit is outside the table's $low to $high $unit"
    }
    for {set i 0} {$i < [llength $grid] - 2} {incr i} {
        if {$value <= [lindex $grid $i+1]} { break }
    }
    set lower [lindex $grid $i]
    set upper [lindex $grid $i+1]
    return [list $i [expr {($value - $lower) / double($upper - $lower)}]]
}

# The range of gm/ID on one curve and its point at a gm/ID inside it.
# Points below the current floor are left out, because the kit's leakage
# terms set their gm/ID, which climbs again to about 1/UT there.  The
# search runs down from the top of VGS and takes the first point at or
# above the gm/ID.  gm/ID, the currents and the conductances are
# interpolated on a log scale, since they change exponentially in weak
# inversion, and the rest linearly in VGS.

proc ::didas::tables::along {curve gates gm_id} {
    variable current_floor
    set ratios {}
    foreach current [dict get $curve id_w] gm [dict get $curve gm_w] {
        lappend ratios [expr {$current >= $current_floor && $gm > 0 ? $gm / $current : 0.0}]
    }
    set found [dict create low [lindex $ratios end] high [::didas::measure::largest $ratios]]
    if {[dict get $found high] == 0.0} {
        error "tables: a curve of the table stays below [format %g $current_floor] A/um"
    }
    if {$gm_id < [dict get $found low] || $gm_id > [dict get $found high]} {
        return $found
    }
    set k [expr {[llength $ratios] - 1}]
    while {[lindex $ratios $k] < $gm_id} { incr k -1 }
    if {$k == [llength $ratios] - 1} { incr k -1 }
    set above [lindex $ratios $k]
    set below [lindex $ratios $k+1]
    set fraction 0.0
    if {$above > $below && $below > 0} {
        set fraction [expr {log($above / $gm_id) / log($above / $below)}]
    }

    set first_gate [lindex $gates $k]
    set point [dict create vgs [expr {$first_gate + $fraction * ([lindex $gates $k+1] - $first_gate)}]]
    dict for {quantity values} $curve {
        set first  [lindex $values $k]
        set second [lindex $values $k+1]
        if {$quantity in {id_w gm_w gmb_w gds_w} && $first > 0 && $second > 0} {
            dict set point $quantity [expr {$first * pow($second / $first, $fraction)}]
        } else {
            dict set point $quantity [expr {$first + $fraction * ($second - $first)}]
        }
    }
    dict set found point $point
    return $found
}

# Figures per um of width at a gm/ID, interpolated linearly in L, VDS and
# VSB between the eight curves around the bias, in L between samples of
# the length's own model bin only.  Keys: vgs, id_w, gm_w, gmb_w, gds_w,
# cgg_w, cgs_w, cgd_w, vth, gm_id and gm_gds.

proc ::didas::tables::lookup {folder device corner temperature length vds vsb gm_id {suffix ""}} {
    set table [table $folder $device $corner $temperature $suffix]
    if {![::didas::datasheet::is_number $gm_id] || $gm_id <= 0} {
        error "tables: gm/ID '$gm_id' is not a number above zero"
    }
    set axes [list [bracket_length [dict get $table length] $length]]
    foreach {key value quantity unit} [list vds $vds VDS V vsb $vsb VSB V] {
        lappend axes [bracket [dict get $table $key] $value $quantity $unit]
    }
    set gates [dict get $table vgs]

    set weighted {}
    set low  0.0
    set high Inf
    for {set neighbour 0} {$neighbour < 8} {incr neighbour} {
        set weight 1.0
        set key {}
        foreach axis $axes shift {0 1 2} {
            lassign $axis index fraction
            set bit [expr {($neighbour >> $shift) & 1}]
            lappend key [expr {$index + $bit}]
            set weight [expr {$weight * ($bit ? $fraction : 1.0 - $fraction)}]
        }
        if {$weight == 0.0} { continue }
        set found [along [dict get $table curves $key] $gates $gm_id]
        set low  [expr {max($low, [dict get $found low])}]
        set high [expr {min($high, [dict get $found high])}]
        if {[dict exists $found point]} {
            lappend weighted $weight [dict get $found point]
        }
    }
    if {$gm_id < $low || $gm_id > $high} {
        error "tables: gm/ID $gm_id S/A is outside the table's [format %.4g $low] to [format %.4g $high] S/A\
for $device at $corner, [celsius $temperature] C, L $length um, VDS $vds V and VSB $vsb V"
    }

    set result {}
    foreach {weight point} $weighted {
        dict for {quantity value} $point {
            dict set result $quantity [expr {([dict exists $result $quantity] ? [dict get $result $quantity] : 0.0) \
                                                 + $weight * $value}]
        }
    }
    dict set result gm_id  $gm_id
    if {[dict get $result gds_w] <= 0} {
        error "tables: gds of $device is zero at this bias, so gm/gds has no value"
    }
    dict set result gm_gds [expr {[dict get $result gm_w] / [dict get $result gds_w]}]
    return $result
}

# ---------------------------------------------------------------- worst corner
# The corner and temperature where a figure of lookup is least or greatest,
# over every corner and temperature given.  Returns a dict of corner,
# temperature and value.

proc ::didas::tables::worst {folder device length vds vsb gm_id key extreme {corners_used {}} {temperatures_used {}}} {
    variable temperatures
    if {$extreme ni {least greatest}} {
        error "tables: the extreme must be least or greatest, not '$extreme'"
    }
    if {$corners_used eq ""}      { set corners_used [corners] }
    if {$temperatures_used eq ""} { set temperatures_used $temperatures }
    set pick {}
    foreach corner $corners_used {
        foreach temperature $temperatures_used {
            set point [lookup $folder $device $corner $temperature $length $vds $vsb $gm_id]
            if {![dict exists $point $key]} {
                error "tables: lookup gives no figure '$key'"
            }
            set value [dict get $point $key]
            if {$pick eq "" || ($extreme eq "least" && $value < [dict get $pick value]) \
                    || ($extreme eq "greatest" && $value > [dict get $pick value])} {
                set pick [dict create corner $corner temperature [celsius $temperature] value $value]
            }
        }
    }
    return $pick
}

# ---------------------------------------------------------------- check
# gm, gds and cgg of the table against a single-device .op at the table's
# VGS for the probe gm/ID, and cgg also against the gate current of a small
# AC signal.  The pfet sits with its source at the supply, as in a circuit.
# Returns rows of device, figure, table value, simulated value and
# deviation in percent, and fails if a deviation passes the limit.

proc ::didas::tables::check {folder workers {corner tt} {temperature 125} {suffix ""}} {
    variable devices
    variable probes
    variable probe_supply
    variable probe_frequency
    variable limit_percent
    variable width
    variable runs
    known_corner $corner
    set temperature [celsius $temperature]
    set points {}
    foreach device $devices {
        set probe [dict get $probes $device]
        dict set points $device [lookup $folder $device $corner $temperature [dict get $probe length] \
                                     [dict get $probe vds] [dict get $probe vsb] [dict get $probe gm_id] $suffix]
    }

    set nfet [dict get $probes nfet_g5v0d10v5]
    set pfet [dict get $probes pfet_g5v0d10v5]
    set gate_n [format %.6f [dict get $points nfet_g5v0d10v5 vgs]]
    set gate_p [format %.6f [expr {$probe_supply - [dict get $points pfet_g5v0d10v5 vgs]}]]
    set text "* didas tables check $corner [celsius $temperature] C\n.lib [library] $corner\n"
    append text ".option temp=$temperature\n\n"
    append text "vgn gn 0 dc $gate_n ac 1\nvdn dn 0 [dict get $nfet vds]\nvbn bn 0 -[dict get $nfet vsb]\n"
    append text "vgp gp 0 dc $gate_p ac 1\nvdp dp 0 [expr {$probe_supply - [dict get $pfet vds]}]\n"
    append text "vbp bp 0 [expr {$probe_supply + [dict get $pfet vsb]}]\nvsp sp 0 $probe_supply\n"
    append text [instance XN dn gn 0 bn nfet_g5v0d10v5 [dict get $nfet length]] \n
    append text [instance XP dp gp sp bp pfet_g5v0d10v5 [dict get $pfet length]] \n
    append text "\n.control\nset num_threads=1\nop\n"
    set names {}
    foreach device $devices label {XN XP} {
        set inner [inner $label $device]
        set tag [lindex [split $device _] 0]
        append text "let ${tag}_gm_w = $inner\[gm\] / $width\n"
        append text "let ${tag}_gds_w = $inner\[gds\] / $width\n"
        append text "let ${tag}_cgg_w = ($inner\[cgg\] + $inner\[cgso\] + $inner\[cgdo\] + $inner\[cgbo\]) / $width\n"
        append text "print ${tag}_gm_w ${tag}_gds_w ${tag}_cgg_w\n"
        lappend names ${tag}_gm_w ${tag}_gds_w ${tag}_cgg_w
    }
    append text "ac lin 1 $probe_frequency $probe_frequency\n"
    foreach tag {nfet pfet} source {vgn vgp} {
        append text "let ${tag}_cgg_ac_w = -imag(i($source)) / (2 * pi * $probe_frequency * $width)\n"
        append text "print ${tag}_cgg_ac_w\n"
        lappend names ${tag}_cgg_ac_w
    }
    append text ".endc\n.end\n"

    set run [file join $folder runs check]
    file delete -force $run
    file mkdir $run
    set deck [file join $run check.spice]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    incr runs
    set figures [::didas::measure::parse [lindex [::didas::pool::run [list [dict create deck $deck folder $run]] $workers] 0] $names]

    set rows {}
    set failures {}
    foreach device $devices {
        set tag [lindex [split $device _] 0]
        foreach {figure quantity} {gm_w gm_w gds_w gds_w cgg_w cgg_w cgg_ac_w cgg_w} {
            set expected  [dict get $points $device $quantity]
            set simulated [dict get $figures ${tag}_$figure]
            if {$simulated == 0} {
                error "tables: the check simulated a $figure of zero for $device"
            }
            set deviation [expr {100.0 * ($expected - $simulated) / $simulated}]
            lappend rows [list $device $figure $expected $simulated $deviation]
            if {abs($deviation) > $limit_percent} {
                lappend failures "$device $figure [format %+.2f $deviation] %"
            }
        }
    }
    if {[llength $failures] > 0} {
        error "tables: the tables in '$folder' are off the .op by more than $limit_percent %: [join $failures {, }]"
    }
    return $rows
}

# ---------------------------------------------------------------- command

proc ::didas::tables::main {arguments} {
    variable runs
    variable partial
    set workers [::didas::pool::cores]
    set folder  [file join build didas tables]
    set status [catch {
        if {[llength $arguments] % 2 != 0} {
            error "usage: didas tables ?-j WORKERS? ?-o FOLDER?"
        }
        foreach {option value} $arguments {
            switch -- $option {
                -j      { set workers $value }
                -o      { set folder  $value }
                default { error "usage: didas tables ?-j WORKERS? ?-o FOLDER?" }
            }
        }
        if {[file exists $folder] && ![file isdirectory $folder]} {
            error "tables: -o '$folder' is a file, not a folder"
        }
        set runs 0
        set start [clock milliseconds]
        set files [sweep $folder $workers]
        if {[catch {check $folder $workers tt 125 $partial} rows]} {
            discard $files
            error $rows
        }
        publish $files
        set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    } message]
    if {$status} {
        puts stderr $message
        return 1
    }
    puts "folder = $folder"
    puts "tables = [llength $files]"
    puts "ngspice_runs = $runs"
    puts "workers = $workers"
    puts "seconds = [format %.1f $seconds]"
    foreach row $rows {
        lassign $row device figure expected simulated deviation
        puts [format "check %-15s %-8s table %.4e  op %.4e  %+.2f %%" $device $figure $expected $simulated $deviation]
    }
    return 0
}
