# =============================================================================
# pelgrom.tcl  Mismatch coefficients from single-device Monte Carlo
# =============================================================================

namespace eval ::didas::pelgrom {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # kind, symbol, unit, seed and sizes {W L} in um of each device
    variable devices {
        nfet_g5v0d10v5 {kind fet       sign  1 symbol A_VT unit {mV um} seed 11
                        sizes {{1 1} {2 2} {4 4} {8 8}}}
        pfet_g5v0d10v5 {kind fet       sign -1 symbol A_VT unit {mV um} seed 12
                        sizes {{1 1} {2 2} {4 4} {8 8}}}
        res_xhigh_po   {kind resistor          symbol A_R  unit {% um}  seed 13
                        sizes {{0.35 8} {0.35 32} {0.35 128} {0.35 512}}}
        cap_mim_m3_1   {kind capacitor         symbol A_C  unit {% um}  seed 14
                        sizes {{8 8} {16 16} {32 32} {64 64}}}
    }

    # diode-connected pairs in weak inversion, size in um and current in A
    variable pairs {
        nfet_g5v0d10v5 {seed 15 width 10 length 2 current 20e-9}
        pfet_g5v0d10v5 {seed 16 width 10 length 2 current 20e-9}
    }

    variable copies    250
    variable count     300
    variable limit     15.0
    variable gate      1.2
    variable drain     0.1
    variable voltage   0.1
    variable frequency 1e6
}

# ---------------------------------------------------------------- numbers

proc ::didas::pelgrom::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] \
            || [string match -nocase *inf* $value] || !(abs(double($value)) < Inf)} {
        error "pelgrom: $what is not a number: '$value'"
    }
    return $value
}

# Mean and sample deviation.  Values that are all equal mean that no
# mismatch was drawn, so they fail rather than give a zero.
proc ::didas::pelgrom::spread {values} {
    set count [llength $values]
    if {$count < 2} {
        error "pelgrom: a spread needs two values or more, not $count"
    }
    foreach value $values { number $value "a sample" }
    if {[llength [lsort -unique -real $values]] == 1} {
        error "pelgrom: all $count samples are equal, so no mismatch was drawn"
    }
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values { set squares [expr {$squares + ($value - $mean) ** 2}] }
    return [list $mean [expr {sqrt($squares / ($count - 1))}]]
}

# ---------------------------------------------------------------- fitting
# Least squares of sigma = A / sqrt(area) through the origin.  The error is
# the standard error of A, the residual the largest relative one in %.

proc ::didas::pelgrom::fit {areas sigmas} {
    if {[llength $areas] != [llength $sigmas]} {
        error "pelgrom: [llength $areas] areas against [llength $sigmas] sigmas"
    }
    foreach area $areas sigma $sigmas {
        number $area "an area"
        number $sigma "a sigma"
        if {$area <= 0} { error "pelgrom: an area of $area is not positive" }
        if {$sigma < 0} { error "pelgrom: a sigma of $sigma is negative" }
    }
    set distinct [llength [lsort -unique -real $areas]]
    if {$distinct < 3} {
        error "pelgrom: a fit needs three areas or more, not $distinct"
    }

    set products 0.0
    set squares  0.0
    foreach area $areas sigma $sigmas {
        set x [expr {1.0 / sqrt($area)}]
        set products [expr {$products + $x * $sigma}]
        set squares  [expr {$squares + $x * $x}]
    }
    set coefficient [expr {$products / $squares}]
    if {$coefficient <= 0} {
        error "pelgrom: the fit gives no mismatch"
    }

    set sum 0.0
    set relatives {}
    foreach area $areas sigma $sigmas {
        set line [expr {$coefficient / sqrt($area)}]
        set sum [expr {$sum + ($sigma - $line) ** 2}]
        lappend relatives [expr {100.0 * abs($sigma - $line) / $line}]
    }
    set error [expr {sqrt($sum / ([llength $areas] - 1) / $squares)}]
    return [dict create coefficient $coefficient error $error \
                residual [::didas::measure::largest $relatives]]
}

# ---------------------------------------------------------------- pair check
# The spread of a pair's difference against sqrt(2) A / sqrt(WL).

proc ::didas::pelgrom::check {device predicted measured} {
    variable limit
    number $predicted "the predicted spread"
    number $measured "the measured spread"
    if {$predicted <= 0} {
        error "pelgrom: the predicted spread of the $device pair is not positive"
    }
    set deviation [expr {100.0 * ($measured / $predicted - 1.0)}]
    if {abs($deviation) > $limit} {
        error [format "pelgrom: the %s pair spreads by %.4g mV against %.4g mV from the fit, %+.1f %%, past %g %%" \
                   $device $measured $predicted $deviation $limit]
    }
    return $deviation
}

# ---------------------------------------------------------------- printed values
# Lines "name = value" as ngspice's print writes them.  Returns the values
# in the order of names; a missing, doubled or garbled value fails.

proc ::didas::pelgrom::values {text names} {
    set found {}
    foreach name $names { dict set found $name "" }
    foreach line [split $text \n] {
        if {![regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> name value]} { continue }
        if {![dict exists $found $name]} { continue }
        if {[dict get $found $name] ne ""} {
            error "pelgrom: '$name' is printed twice"
        }
        dict set found $name [number $value "'$name'"]
    }
    set missing 0
    set first ""
    foreach name $names {
        if {[dict get $found $name] eq ""} {
            if {$missing == 0} { set first $name }
            incr missing
        }
    }
    if {$missing > 0} {
        error "pelgrom: $missing of [llength $names] values are missing, the first '$first'"
    }
    return [dict values $found]
}

# ---------------------------------------------------------------- decks
# Each deck returns its text and the printed names, one list a size.

proc ::didas::pelgrom::models {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "pelgrom: PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        error "pelgrom: cannot read the model library '$path'"
    }
    return $path
}

proc ::didas::pelgrom::fet {name drain gate source device width length} {
    set extension 0.29
    set area      [expr {$width * $extension}]
    set perimeter [expr {2 * ($width + $extension)}]
    set squares   [expr {$extension / $width}]
    format "%s %s %s %s %s sky130_fd_pr__%s L=%g W=%g nf=1 ad=%g as=%g pd=%g ps=%g nrd=%g nrs=%g sa=0 sb=0 sd=0" \
        $name $drain $gate $source $source $device $length $width $area $area $perimeter $perimeter $squares $squares
}

proc ::didas::pelgrom::deck {device corner} {
    variable devices
    variable copies
    variable gate
    variable drain
    variable voltage
    variable frequency
    set entry [dict get $devices $device]
    set kind  [dict get $entry kind]
    set sizes [dict get $entry sizes]

    set lines [list "* pelgrom $device: $copies copies at each of [llength $sizes] sizes" \
                   ".lib [models] $corner" ".option seed=[dict get $entry seed]" ""]
    switch -- $kind {
        fet {
            set sign [dict get $entry sign]
            lappend lines "VG g 0 [expr {$sign * $gate}]" "VD d 0 [expr {$sign * $drain}]"
            set analysis op
        }
        resistor {
            lappend lines "VA a 0 $voltage"
            set analysis op
        }
        capacitor {
            lappend lines "VA a 0 dc 0 ac 1"
            set analysis "ac lin 1 $frequency $frequency"
        }
    }

    set groups {}
    set index 0
    foreach size $sizes {
        lassign $size width length
        incr index
        set names {}
        for {set i 1} {$i <= $copies} {incr i} {
            set name ${index}_$i
            switch -- $kind {
                fet {
                    lappend lines [fet X$name d g 0 $device $width $length]
                    lappend names "@m.x$name.msky130_fd_pr__$device\[vth\]"
                }
                resistor {
                    lappend lines "V$name a n$name 0" \
                        "X$name n$name 0 0 sky130_fd_pr__$device W=$width L=$length"
                    lappend names "i(v$name)"
                }
                capacitor {
                    lappend lines "V$name a n$name 0" \
                        "X$name n$name 0 sky130_fd_pr__$device W=$width L=$length MF=1"
                    lappend names "mag(i(v$name))"
                }
            }
        }
        lappend groups $names
    }
    lappend lines "" .control "set num_threads=1" $analysis
    foreach names $groups {
        foreach name $names { lappend lines "print $name" }
    }
    lappend lines .endc .end
    return [list [join $lines \n]\n $groups]
}

proc ::didas::pelgrom::pair_deck {device corner} {
    variable devices
    variable pairs
    variable count
    set sign  [dict get $devices $device sign]
    set entry [dict get $pairs $device]
    dict with entry {}

    set lines [list "* pelgrom $device: $count pairs at [expr {$current * 1e9}] nA" \
                   ".lib [models] $corner" ".option seed=$seed" ""]
    set groups {a {} b {}}
    for {set i 1} {$i <= $count} {incr i} {
        foreach side {a b} {
            if {$sign > 0} {
                lappend lines "I$side$i 0 $side$i $current"
            } else {
                lappend lines "I$side$i $side$i 0 $current"
            }
            lappend lines [fet X$side$i $side$i $side$i 0 $device $width $length]
            dict lappend groups $side "v($side$i)"
        }
    }
    set groups [dict values $groups]
    lappend lines "" .control "set num_threads=1" op
    foreach names $groups {
        foreach name $names { lappend lines "print $name" }
    }
    lappend lines .endc .end
    return [list [join $lines \n]\n $groups]
}

# ---------------------------------------------------------------- sigmas
# The spread at one size: VT in mV, resistance and capacitance in %.

proc ::didas::pelgrom::sigma {kind values} {
    variable voltage
    switch -- $kind {
        fet {
            return [expr {1e3 * [lindex [spread $values] 1]}]
        }
        resistor {
            set resistances {}
            foreach current $values {
                if {$current == 0} { error "pelgrom: a resistor carries no current" }
                lappend resistances [expr {$voltage / abs($current)}]
            }
            lassign [spread $resistances] mean deviation
            return [expr {100.0 * $deviation / $mean}]
        }
        capacitor {
            lassign [spread $values] mean deviation
            if {$mean <= 0} { error "pelgrom: the capacitors carry no current" }
            return [expr {100.0 * $deviation / $mean}]
        }
    }
}

# ---------------------------------------------------------------- files

# Both files are written whole or not at all.
proc ::didas::pelgrom::write_files {folder coefficients} {
    set lines {}
    foreach key {corner copies pairs runs seconds} {
        lappend lines [format "%-8s %s" $key [list [dict get $coefficients $key]]]
    }
    lappend lines "devices \{"
    dict for {device entry} [dict get $coefficients devices] {
        lappend lines "    $device \{"
        dict for {key value} $entry {
            lappend lines [format "        %-11s %s" $key [list $value]]
        }
        lappend lines "    \}"
    }
    lappend lines "\}"
    set coefficients_text [join $lines \n]\n

    set lines [list "device quantity area_um2 sigma coefficient error"]
    dict for {device entry} [dict get $coefficients devices] {
        foreach area [dict get $entry areas] sigma [dict get $entry sigmas] {
            lappend lines [format "%s %s %.6g %.6g %.6g %.6g" $device [dict get $entry quantity] \
                               $area $sigma [dict get $entry coefficient] [dict get $entry error]]
        }
    }
    set sigmas_text [join $lines \n]\n

    ::didas::output::commit pelgrom [dict create \
        [file join $folder coefficients.tcl] $coefficients_text \
        [file join $folder sigmas.txt]       $sigmas_text]
}

proc ::didas::pelgrom::read {path} {
    variable devices
    if {![file readable $path]} {
        error "pelgrom: cannot read the coefficients file '$path'"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    if {[catch {dict size $text}]} {
        error "pelgrom: '$path' is not a Tcl dict"
    }
    foreach key {corner copies pairs runs seconds devices} {
        if {![dict exists $text $key]} {
            error "pelgrom: '$path' has no $key"
        }
    }
    foreach device [dict keys $devices] {
        if {![dict exists $text devices $device]} {
            error "pelgrom: the coefficients file '$path' has no device '$device'"
        }
        set entry [dict get $text devices $device]
        if {[catch {dict size $entry}]} {
            error "pelgrom: the $device entry of '$path' is not a Tcl dict"
        }
        foreach key {quantity unit coefficient error residual areas sigmas} {
            if {![dict exists $entry $key]} {
                error "pelgrom: $device in '$path' has no $key"
            }
        }
        set given "pelgrom: the coefficients file '$path' gives device '$device' the"
        set coefficient [dict get $entry coefficient]
        if {![::didas::sizing::is_number $coefficient] || $coefficient <= 0} {
            error "$given coefficient '$coefficient', not a finite number above zero"
        }
        foreach key {error residual} {
            set value [dict get $entry $key]
            if {![::didas::sizing::is_number $value] || $value < 0} {
                error "$given $key '$value', not a finite number of zero or more"
            }
        }
        foreach key {areas sigmas} {
            foreach value [dict get $entry $key] {
                if {![::didas::sizing::is_number $value]} {
                    error "$given $key '[dict get $entry $key]', of which '$value' is not a finite number"
                }
            }
        }
        if {[catch {fit [dict get $entry areas] [dict get $entry sigmas]} message]} {
            error "$message, for $device in '$path'"
        }
    }
    return $text
}

# ---------------------------------------------------------------- building

proc ::didas::pelgrom::build {folder workers {corner tt_mm}} {
    set created [expr {![file exists $folder]}]
    set written [list [file join $folder runs] [file join $folder coefficients.tcl] \
                     [file join $folder sigmas.txt]]
    file delete -force {*}$written
    if {[catch {measure $folder $workers $corner} result options]} {
        set cause [cause $folder]
        if {$cause ne "" && [string first $cause $result] < 0} {
            append result " ($cause)"
        }
        file delete -force {*}$written
        if {$created} { file delete -force $folder }
        return -options $options $result
    }
    return $result
}

# The first error line that ngspice wrote in any run.
proc ::didas::pelgrom::cause {folder} {
    foreach log [lsort [glob -nocomplain -directory [file join $folder runs] */ngspice.out]] {
        set channel [open $log r]
        set text [::read $channel]
        close $channel
        foreach line [split $text \n] {
            if {[regexp -nocase {^\s*error} $line]} { return [string trim $line] }
        }
    }
    return ""
}

proc ::didas::pelgrom::measure {folder workers corner} {
    variable devices
    variable pairs
    variable copies
    variable count
    set start [clock milliseconds]

    # decks
    set order [concat [lmap device [dict keys $devices] {list $device fit}] \
                   [lmap device [dict keys $pairs] {list $device pair}]]
    set jobs {}
    set groups {}
    foreach item $order {
        lassign $item device type
        if {$type eq "pair"} {
            lassign [pair_deck $device $corner] text names
            set name ${device}_pair
        } else {
            lassign [deck $device $corner] text names
            set name $device
        }
        set run [file join $folder runs $name]
        file mkdir $run
        set path [file join $run $name.sp]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        lappend jobs [dict create deck $path folder $run]
        lappend groups $names
    }
    set outputs [::didas::pool::run $jobs $workers]

    # fits
    set results {}
    foreach item $order output $outputs names $groups {
        lassign $item device type
        if {$type eq "pair"} { continue }
        set entry [dict get $devices $device]
        set kind  [dict get $entry kind]
        set areas {}
        set sigmas {}
        foreach size [dict get $entry sizes] group $names {
            lassign $size width length
            lappend areas [expr {$width * $length}]
            if {[catch {sigma $kind [values $output $group]} value]} {
                error "$value in the $device run, W=$width L=$length"
            }
            lappend sigmas $value
        }
        set fitted [fit $areas $sigmas]
        dict set results $device [dict create \
            quantity    [dict get {fet vth resistor resistance capacitor capacitance} $kind] \
            symbol      [dict get $entry symbol] \
            unit        [dict get $entry unit] \
            coefficient [format %.6g [dict get $fitted coefficient]] \
            error       [format %.6g [dict get $fitted error]] \
            residual    [format %.4g [dict get $fitted residual]] \
            seed        [dict get $entry seed] \
            sizes       [dict get $entry sizes] \
            areas       $areas \
            sigmas      [lmap sigma $sigmas {format %.6g $sigma}]]
    }

    # pair checks
    foreach item $order output $outputs names $groups {
        lassign $item device type
        if {$type ne "pair"} { continue }
        set entry [dict get $pairs $device]
        lassign $names first second
        if {[catch {
            set differences [lmap a [values $output $first] b [values $output $second] {expr {$a - $b}}]
            set measured [expr {1e3 * [lindex [spread $differences] 1]}]
        } message]} {
            error "$message in the $device pair run"
        }
        set area [expr {[dict get $entry width] * [dict get $entry length]}]
        set predicted [expr {sqrt(2.0) * [dict get $results $device coefficient] / sqrt($area)}]
        set deviation [check $device $predicted $measured]
        dict set results $device pair [dict create \
            width     [dict get $entry width] \
            length    [dict get $entry length] \
            current   [dict get $entry current] \
            pairs     $count \
            seed      [dict get $entry seed] \
            measured  [format %.4g $measured] \
            predicted [format %.4g $predicted] \
            deviation [format %.2f $deviation]]
    }

    set coefficients [dict create corner $corner copies $copies pairs $count runs [llength $jobs] \
                          seconds [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] \
                          devices $results]
    write_files $folder $coefficients
    return $coefficients
}

# ---------------------------------------------------------------- command

proc ::didas::pelgrom::report {coefficients} {
    set lines [list [format "pelgrom on %s: %d copies a size, %d pairs, %d ngspice runs in %s s" \
                         [dict get $coefficients corner] [dict get $coefficients copies] \
                         [dict get $coefficients pairs] [dict get $coefficients runs] \
                         [dict get $coefficients seconds]] \
                   "one device, sigma = A / sqrt(area)"]
    dict for {device entry} [dict get $coefficients devices] {
        lappend lines [format "%-15s %-4s = %7.4f +- %.4f %s, largest residual %.1f %%" $device \
                           [dict get $entry symbol] [dict get $entry coefficient] \
                           [dict get $entry error] [dict get $entry unit] [dict get $entry residual]]
    }
    dict for {device entry} [dict get $coefficients devices] {
        if {![dict exists $entry pair]} { continue }
        set pair [dict get $entry pair]
        lappend lines [format "%-15s pair W=%g L=%g at %g nA: sigma(dVGS) %.3f mV, from the fit %.3f mV, %+.1f %%" \
                           $device [dict get $pair width] [dict get $pair length] \
                           [expr {[dict get $pair current] * 1e9}] [dict get $pair measured] \
                           [dict get $pair predicted] [dict get $pair deviation]]
    }
    return [join $lines \n]
}

proc ::didas::pelgrom::main {arguments} {
    variable root
    set workers [::didas::pool::cores]
    set folder  [file join $root build didas pelgrom]
    set usage "usage: didas pelgrom ?-j WORKERS? ?-o FOLDER?"
    if {[llength $arguments] % 2 != 0} {
        puts stderr $usage
        return 1
    }
    foreach {option value} $arguments {
        switch -- $option {
            -j      { set workers $value }
            -o      { set folder $value }
            default {
                puts stderr $usage
                return 1
            }
        }
    }
    if {[catch {build $folder $workers} result]} {
        puts stderr $result
        return 1
    }
    puts [report $result]
    return 0
}
