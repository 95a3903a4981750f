# =============================================================================
# decap.test  Decoupling of the extracted top cell against its hand figure
# =============================================================================

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root didas]
package require didas

set config    signoff/dual_refbuf.toml
set gds       [file join $root build gds dual_refbuf.gds]
set core_gds  [file join $root build gds dual_refbuf_core.gds]
set sizing    [file join $root build didas sizing dual_refbuf.tcl]
set top       $::didas::core::top
set core      $::didas::core::name
set outputs   {VREF_OUT VCM}
set tolerance 0.03
set work      [file join $root build tests decap]
set run       [file join $work sim spec decap tt]
file delete -force $work
file mkdir $work

set kit        [::didas::decoupling::kit_files]
set parameters [dict get $kit parameters]
set technology [dict get $kit technology]

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A copy of a kit file with one exact line replaced, in the work folder.
proc edited {source name old new} {
    set text [read_file $source]
    if {[string first $old $text] < 0} {
        error "'$old' is not in '$source'"
    }
    return [write_file [file join $::work $name] [string map [list $old $new] $text]]
}

# ---------------------------------------------------------------- the bench at tt

set status [catch {
    exec sh -c {cd "$1" && exec signoff sim "$2" decap --corner tt -j 2 --out "$3"} \
        sh $root $config [file join $work sim] 2>@1
} output]
puts $output

proc figure {name} {
    set path [file join $::run run.log]
    if {![file readable $path]} {
        error "the decap run left no '$path'"
    }
    set found [regexp -all -inline -line "^$name = (\[-+\]?\[0-9.\]+(?:e\[-+\]?\[0-9\]+)?)\$" [read_file $path]]
    if {[llength $found] != 2} {
        error "[expr {[llength $found] / 2}] figures '$name' in '$path', not one"
    }
    return [expr {[lindex $found 1] * 1e-12}]
}

set hand [::didas::decoupling::figures $gds $top $core $outputs VSS $parameters $technology]
puts "hand figures: $hand"

test decap-1.1 {the decap run at tt ends without a failed run} -body {
    list $status [regexp {runs? failed|gave no value|not measured} $output]
} -result {0 0}

test decap-1.2 {the bench's VREF_OUT decoupling at tt is the hand figure within 3 %} -body {
    ::didas::decoupling::agrees [figure vref_decoupling_pf] [dict get $hand VREF_OUT total] $tolerance
} -result 1

test decap-1.3 {the bench's VCM decoupling at tt is the hand figure within 3 %} -body {
    ::didas::decoupling::agrees [figure vcm_decoupling_pf] [dict get $hand VCM total] $tolerance
} -result 1

test decap-1.4 {half and double the bench's figure fail against the hand figure} -body {
    set result {}
    foreach {name output} {vref_decoupling_pf VREF_OUT vcm_decoupling_pf VCM} {
        foreach scale {0.5 2.0} {
            lappend result [::didas::decoupling::agrees [expr {$scale * [figure $name]}] \
                                [dict get $hand $output total] $tolerance]
        }
    }
    set result
} -result {0 0 0 0}

# ---------------------------------------------------------------- the 3 % bound

test decap-2.1 {a figure just past 3 % above or below the hand figure fails} -body {
    set reference [dict get $hand VREF_OUT total]
    list [::didas::decoupling::agrees [expr {1.0301 * $reference}] $reference $tolerance] \
         [::didas::decoupling::agrees [expr {0.9699 * $reference}] $reference $tolerance]
} -result {0 0}

test decap-2.2 {a figure just inside 3 % above or below the hand figure passes} -body {
    set reference [dict get $hand VREF_OUT total]
    list [::didas::decoupling::agrees [expr {1.0299 * $reference}] $reference $tolerance] \
         [::didas::decoupling::agrees [expr {0.9701 * $reference}] $reference $tolerance]
} -result {1 1}

test decap-2.3 {a figure that is no positive number is an error} -body {
    set result {}
    foreach value {{} abc 0 -1e-10 nan} {
        lappend result [catch {::didas::decoupling::agrees $value 1e-10 $tolerance}]
    }
    set result
} -result {1 1 1 1 1}

# ---------------------------------------------------------------- the hand figure
# One 30 um x 30 um finger at 2 fF/um2 with 0.15 um of bias, 100 um2 at
# 84.03 aF/um2 and 10 um of edge at 70.52 aF/um:
# 2e-15 x 30.15^2 + 8403e-18 + 705.2e-18 = 1818.045 fF + 9.1082 fF.

test decap-3.1 {the hand figure adds the fingers, the area and the edge} -body {
    set figure [::didas::decoupling::hand {fingers {{30 30}} overlap_um2 100 edge_um 10} \
                    {density 2e-15 bias 0.15} {overlap 84.03e-18 side 70.52e-18}]
    list [dict get $figure fingers] [format %.4f [expr {[dict get $figure arrays] * 1e15}]] \
         [format %.4f [expr {[dict get $figure wiring] * 1e15}]] \
         [format %.4f [expr {[dict get $figure total] * 1e15}]]
} -result {1 1818.0450 9.1082 1827.1532}

test decap-3.2 {the kit gives 2 fF/um2 and 0.15 um for cap_mim_m3_1 at nom} -body {
    set mim [::didas::decoupling::mim $parameters]
    list [format %.3g [dict get $mim density]] [format %.3f [dict get $mim bias]]
} -result {2e-15 0.150}

test decap-3.3 {Magic's file gives 84.03 aF/um2 and 70.52 aF/um for metal 4 over metal 3} -body {
    set wiring [::didas::decoupling::wiring $technology]
    list [format %.2f [expr {[dict get $wiring overlap] * 1e18}]] [format %.2f [expr {[dict get $wiring side] * 1e18}]]
} -result {84.03 70.52}

test decap-3.4 {the drawn fingers of each output are those of the sizing} -body {
    set drawn [::didas::decoupling::drawn $gds $top $core $outputs VSS]
    set planned [dict get [::didas::sizing::read $sizing] decoupling]
    set result {}
    foreach {output key} {VREF_OUT vref_out VCM vcm} {
        set entry [dict get $planned $key]
        set fingers [dict get $drawn $output fingers]
        set sizes [lsort -unique [lmap finger $fingers {format "%.2f %.2f" {*}$finger}]]
        lappend result [expr {[llength $fingers] == [dict get $entry fingers]}] \
            [expr {$sizes eq [list [format "%.2f %.2f" [dict get $entry w] [dict get $entry l]]]}]
    }
    set result
} -result {1 1 1 1}

# ---------------------------------------------------------------- missing and garbled inputs

test decap-4.1 {a missing GDS is an error} -body {
    ::didas::decoupling::drawn [file join $work missing.gds] $top $core $outputs VSS
} -returnCodes error -match glob -result {decoupling: cannot read*}

test decap-4.2 {a GDS cut in half is an error} -body {
    set channel [open [file join $work half.gds] wb]
    set source [open $gds rb]
    puts -nonewline $channel [read $source [expr {[file size $gds] / 2}]]
    close $source
    close $channel
    ::didas::decoupling::drawn [file join $work half.gds] $top $core $outputs VSS
} -returnCodes error -match glob -result {decoupling: KLayout could not read*end-of-file*}

test decap-4.3 {a file of text in place of the GDS is an error} -body {
    ::didas::decoupling::drawn [write_file [file join $work text.gds] "no layout\n"] $top $core $outputs VSS
} -returnCodes error -match glob -result {decoupling: KLayout could not read*unknown format*}

test decap-4.4 {the core's GDS, without the top cell, is an error} -body {
    ::didas::decoupling::drawn $core_gds $top $core $outputs VSS
} -returnCodes error -match glob -result "*no cell $top in*"

test decap-4.5 {an output without its metal 4 label is an error} -body {
    ::didas::decoupling::drawn $gds $top $core {VREF_OUT VDD} VSS
} -returnCodes error -match glob -result {*0 labels 'VDD' on 71/5*}

test decap-4.6 {fingers under no output named are an error} -body {
    ::didas::decoupling::drawn $gds $top $core {VREF_OUT} VSS
} -returnCodes error -match glob -result {*56 of 112 MIM fingers*}

test decap-4.7 {a missing parameter file of the kit is an error} -body {
    ::didas::decoupling::mim [file join $work missing.spice]
} -returnCodes error -match glob -result {decoupling: cannot read*}

test decap-4.8 {a garbled area density in the parameter file is an error} -body {
    ::didas::decoupling::mim [edited $parameters garbled_ca.spice \
        {sw_cap_mim_ca = {2e-15+corner_factor*0.0}} {sw_cap_mim_ca = {2x-15+corner_factor*0.0}}]
} -returnCodes error -match glob -result {decoupling: cannot read sw_cap_mim_ca*}

test decap-4.9 {a parameter file without the width bias is an error} -body {
    ::didas::decoupling::mim [edited $parameters no_dw.spice {.param sw_cap_mim_dw} {.param sw_other_dw}]
} -returnCodes error -match glob -result {decoupling: 0 lines set sw_cap_mim_dw*}

test decap-4.10 {a parameter file that sets the area density twice is an error} -body {
    set line {.param sw_cap_mim_ca = {2e-15+corner_factor*0.0}}
    ::didas::decoupling::mim [edited $parameters twice_ca.spice $line "$line\n$line"]
} -returnCodes error -match glob -result {decoupling: 2 lines set sw_cap_mim_ca*}

test decap-4.11 {a missing technology file is an error} -body {
    ::didas::decoupling::wiring [file join $work missing.tech]
} -returnCodes error -match glob -result {decoupling: cannot read*}

test decap-4.12 {a garbled metal 4 over metal 3 density is an error} -body {
    ::didas::decoupling::wiring [edited $technology garbled.tech \
        { defaultoverlap     allm4 metal4 allm3 metal3 84.03} { defaultoverlap     allm4 metal4 allm3 metal3 84,03}]
} -returnCodes error -match glob -result {*84,03*is no positive number}

test decap-4.13 {a technology file without the edge density is an error} -body {
    ::didas::decoupling::wiring [edited $technology no_side.tech \
        { defaultsideoverlap allm4 metal4 allm3 metal3 70.52} {}]
} -returnCodes error -match glob -result {decoupling: 0 nominal lines 'defaultsideoverlap*}

test decap-4.14 {a technology file with the area density twice in the nominal variant is an error} -body {
    set line { defaultoverlap     allm4 metal4 allm3 metal3 84.03}
    ::didas::decoupling::wiring [edited $technology twice.tech $line "$line\n$line"]
} -returnCodes error -match glob -result {decoupling: 2 nominal lines 'defaultoverlap*}

test decap-4.15 {a technology file without an extract section is an error} -body {
    ::didas::decoupling::wiring [write_file [file join $work empty.tech] "tech\n  format 35\nend\n"]
} -returnCodes error -match glob -result {decoupling: no extract section*}

cleanupTests
