# =============================================================================
# pelgrom.test  Mismatch fit, pair check and Monte Carlo runs
# =============================================================================

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root didas]
package require didas

set work   [file join $root build tests pelgrom]
set good   [file join $work good]
set python [file join $root build cace-venv bin python]
set plot   [file join $root didas plot_pelgrom.py]
file delete -force $work
file mkdir $work

# ---------------------------------------------------------------- helpers

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc rounded {value} { format %.4f $value }

# Runs didas pelgrom's main in its own tclsh and returns the exit status,
# the printed report and the error text.
proc pelgrom_main {arguments} {
    global root work
    set script "lappend auto_path [list [file join $root didas]]\npackage require didas\n"
    append script "exit \[::didas::pelgrom::main [list $arguments]\]\n"
    set printed [file join $work printed.txt]
    set errors  [file join $work errors.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] << $script > $printed 2> $errors} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status [string trim [slurp $printed]] [string trim [slurp $errors]]]
}

# A stand-in ngspice that prints the output stored for its deck's name in
# PELGROM_REPLAY, and fails when there is none.
set fake [file join $work fake]
file mkdir $fake
spit [file join $fake ngspice] "#!/bin/sh\nexec cat \"\$PELGROM_REPLAY/\$(basename \"\$2\" .sp).out\"\n"
file attributes [file join $fake ngspice] -permissions 0755

# Copies of the good outputs, each run's text passed through its change.
proc replay {name {changes {}}} {
    global work good
    set folder [file join $work replay_$name]
    file delete -force $folder
    file mkdir $folder
    foreach run [glob -directory [file join $good runs] -tails *] {
        set text [slurp [file join $good runs $run ngspice.out]]
        if {[dict exists $changes $run]} {
            set text [apply [dict get $changes $run] $text]
        }
        if {$text ne "missing"} { spit [file join $folder $run.out] $text }
    }
    return $folder
}

# Builds into a new folder with the stand-in ngspice; returns the error
# text, or ok, and whether the folder was left behind.
proc replayed {folder target} {
    global fake
    set path $::env(PATH)
    set ::env(PATH) $fake:$path
    set ::env(PELGROM_REPLAY) $folder
    set status [catch {::didas::pelgrom::build $target 2} message]
    set ::env(PATH) $path
    unset ::env(PELGROM_REPLAY)
    if {!$status} { set message ok }
    return [list $message [file exists $target]]
}

# A pair output whose differences are scaled by factor.
proc scaled {factor} {
    list text [format {
        set levels {}
        foreach {-> side index value} [regexp -all -inline -line {^v\(([ab])(\d+)\) = (\S+)$} $text] {
            dict set levels $side$index $value
        }
        set lines {}
        foreach line [split $text \n] {
            if {[regexp {^v\(b(\d+)\) = } $line -> index]} {
                set a [dict get $levels a$index]
                set line "v(b$index) = [expr {$a - %s * ($a - [dict get $levels b$index])}]"
            }
            lappend lines $line
        }
        join $lines \n
    } $factor]
}

# ---------------------------------------------------------------- fit

test pelgrom-1.1 {three areas of an exact law give A with no error} -body {
    set fitted [::didas::pelgrom::fit {1 4 16} {8 4 2}]
    lmap key {coefficient error residual} {rounded [dict get $fitted $key]}
} -result {8.0000 0.0000 0.0000}

test pelgrom-1.2 {the standard error of A through the origin} -body {
    set fitted [::didas::pelgrom::fit {1 4 16} {8.8 4 2}]
    lmap key {coefficient error} {rounded [dict get $fitted $key]}
} -result {8.6095 0.2409}

test pelgrom-1.3 {two areas fail} -body {
    ::didas::pelgrom::fit {1 4} {8 4}
} -returnCodes error -match glob -result {*three areas or more, not 2*}

test pelgrom-1.4 {three points on two areas fail} -body {
    ::didas::pelgrom::fit {1 4 4} {8 4 4.1}
} -returnCodes error -match glob -result {*three areas or more, not 2*}

test pelgrom-1.5 {the largest residual is the last point} -body {
    rounded [dict get [::didas::pelgrom::fit {1 4 16} {8 4 2.4}] residual]
} -result 18.8679

test pelgrom-1.6 {the largest residual is the first point} -body {
    rounded [dict get [::didas::pelgrom::fit {16 4 1} {2.4 4 8}] residual]
} -result 18.8679

test pelgrom-1.7 {a sigma that is not a number fails} -body {
    ::didas::pelgrom::fit {1 4 16} {8 4.x 2}
} -returnCodes error -match glob -result {*a sigma is not a number: '4.x'*}

test pelgrom-1.8 {a sigma of nan fails} -body {
    ::didas::pelgrom::fit {1 4 16} {8 nan 2}
} -returnCodes error -match glob -result {*not a number: 'nan'*}

test pelgrom-1.9 {an area that is not a number fails} -body {
    ::didas::pelgrom::fit {1 four 16} {8 4 2}
} -returnCodes error -match glob -result {*an area is not a number*}

test pelgrom-1.10 {an area of zero fails} -body {
    ::didas::pelgrom::fit {0 4 16} {8 4 2}
} -returnCodes error -match glob -result {*not positive*}

test pelgrom-1.11 {a negative sigma fails} -body {
    ::didas::pelgrom::fit {1 4 16} {8 -4 2}
} -returnCodes error -match glob -result {*negative*}

test pelgrom-1.12 {more areas than sigmas fail} -body {
    ::didas::pelgrom::fit {1 4 16 64} {8 4 2}
} -returnCodes error -match glob -result {*4 areas against 3 sigmas*}

test pelgrom-1.13 {sigmas of zero fail rather than give a zero} -body {
    ::didas::pelgrom::fit {1 4 16} {0 0 0}
} -returnCodes error -match glob -result {*no mismatch*}

test pelgrom-1.14 {a sigma or an area that overflows fails, and the largest finite double reads} -body {
    list [catch {::didas::pelgrom::fit {1 4 16} {8 1e999 2}} message] $message \
         [catch {::didas::pelgrom::fit {1 -1e999 16} {8 4 2}}] [::didas::pelgrom::number 1.7e308 "a value"]
} -match glob -result {1 {*a sigma is not a number: '1e999'*} 1 1.7e308}

# ---------------------------------------------------------------- spread

test pelgrom-2.1 {mean and sample deviation} -body {
    lmap value [::didas::pelgrom::spread {1 2 3 4}] {rounded $value}
} -result {2.5000 1.2910}

test pelgrom-2.2 {equal samples fail, since no mismatch was drawn} -body {
    ::didas::pelgrom::spread {0.8 0.8 0.8}
} -returnCodes error -match glob -result {*no mismatch was drawn*}

test pelgrom-2.3 {a single sample fails} -body {
    ::didas::pelgrom::spread {0.8}
} -returnCodes error -match glob -result {*two values or more, not 1*}

test pelgrom-2.4 {a garbled sample fails} -body {
    ::didas::pelgrom::spread {0.8 0.8y 0.81}
} -returnCodes error -match glob -result {*not a number: '0.8y'*}

# ---------------------------------------------------------------- printed values

set printed "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNo. of Data Rows : 1
@m.x1_1.msky130_fd_pr__nfet_g5v0d10v5\[vth\] = 8.053232e-01
@m.x1_2.msky130_fd_pr__nfet_g5v0d10v5\[vth\] = 8.041142e-01
i(v1_1) = 3.474939e-06\n"
set wanted [list {@m.x1_2.msky130_fd_pr__nfet_g5v0d10v5[vth]} {i(v1_1)} \
                {@m.x1_1.msky130_fd_pr__nfet_g5v0d10v5[vth]}]

test pelgrom-3.1 {values come back in the order asked for} -body {
    ::didas::pelgrom::values $printed $wanted
} -result {8.041142e-01 3.474939e-06 8.053232e-01}

test pelgrom-3.2 {a missing value fails} -body {
    ::didas::pelgrom::values $printed [concat $wanted {{i(v1_2)}}]
} -returnCodes error -match glob -result {*1 of 4 values are missing, the first 'i(v1_2)'*}

test pelgrom-3.3 {a garbled value fails} -body {
    ::didas::pelgrom::values [string map {3.474939e-06 3.47x939e-06} $printed] $wanted
} -returnCodes error -match glob -result {*'i(v1_1)' is not a number: '3.47x939e-06'*}

test pelgrom-3.4 {a value of nan fails} -body {
    ::didas::pelgrom::values [string map {8.041142e-01 nan} $printed] $wanted
} -returnCodes error -match glob -result {*is not a number: 'nan'*}

test pelgrom-3.5 {a value printed twice fails} -body {
    ::didas::pelgrom::values "$printed\ni(v1_1) = 3.4e-06\n" $wanted
} -returnCodes error -match glob -result {*'i(v1_1)' is printed twice*}

test pelgrom-3.6 {an empty output fails} -body {
    ::didas::pelgrom::values "" $wanted
} -returnCodes error -match glob -result {*3 of 3 values are missing*}

# ---------------------------------------------------------------- pair check

test pelgrom-4.1 {a pair 14.9 % above the fit passes} -body {
    format %.1f [::didas::pelgrom::check nfet 2.0 2.298]
} -result 14.9

test pelgrom-4.2 {a pair 15.1 % above the fit fails} -body {
    ::didas::pelgrom::check nfet 2.0 2.302
} -returnCodes error -match glob -result {*+15.1 %, past 15 %*}

test pelgrom-4.3 {a pair 14.9 % below the fit passes} -body {
    format %.1f [::didas::pelgrom::check nfet 2.0 1.702]
} -result -14.9

test pelgrom-4.4 {a pair 15.1 % below the fit fails} -body {
    ::didas::pelgrom::check nfet 2.0 1.698
} -returnCodes error -match glob -result {*-15.1 %, past 15 %*}

test pelgrom-4.5 {a garbled pair spread fails} -body {
    ::didas::pelgrom::check nfet 2.0 2,1
} -returnCodes error -match glob -result {*not a number*}

# ---------------------------------------------------------------- Monte Carlo
# One full build through main; the tests after it read its folder.

set started [clock milliseconds]
lassign [pelgrom_main [list -o $good]] main_status main_report main_errors
set main_seconds [expr {([clock milliseconds] - $started) / 1000.0}]
puts "pelgrom build: $main_seconds s on [::didas::pool::cores] workers\n$main_report"

test pelgrom-5.1 {main builds, prints each coefficient and the run count} -body {
    list $main_status $main_errors [regexp {6 ngspice runs} $main_report] \
        [regexp -all -line {^\S+ +A_(VT|R|C) += +\d+\.\d+ \+- \d+\.\d+ (mV um|% um), largest residual} $main_report] \
        [regexp -all -line {^\S+ +pair W=10 L=2 at 20 nA} $main_report]
} -result {0 {} 1 4 2}

# Card values of one device in models_global.spice: 8.2 mV um, 12 mV um,
# 4.64 % um and 0.47 % um.
test pelgrom-5.2 {each coefficient lies within 10 % of the kit's card value} -body {
    set coefficients [::didas::pelgrom::read [file join $good coefficients.tcl]]
    set misses {}
    foreach {device card} {nfet_g5v0d10v5 8.2 pfet_g5v0d10v5 12.0 res_xhigh_po 4.64 cap_mim_m3_1 0.47} {
        set value [dict get $coefficients devices $device coefficient]
        if {abs($value / $card - 1) > 0.10} { lappend misses "$device $value" }
    }
    set misses
} -result {}

test pelgrom-5.3 {each fit has four areas and an error under 5 %} -body {
    set coefficients [::didas::pelgrom::read [file join $good coefficients.tcl]]
    lmap device [dict keys [dict get $coefficients devices]] {
        set entry [dict get $coefficients devices $device]
        list [llength [dict get $entry areas]] \
            [expr {[dict get $entry error] < 0.05 * [dict get $entry coefficient]}]
    }
} -result {{4 1} {4 1} {4 1} {4 1}}

test pelgrom-5.4 {both pairs of 300 lie within 15 % of the fit} -body {
    set coefficients [::didas::pelgrom::read [file join $good coefficients.tcl]]
    lmap device {nfet_g5v0d10v5 pfet_g5v0d10v5} {
        set pair [dict get $coefficients devices $device pair]
        list [dict get $pair pairs] [expr {abs([dict get $pair deviation]) <= 15}]
    }
} -result {{300 1} {300 1}}

test pelgrom-5.5 {one folder a run, each deck with one thread and its own seed} -body {
    set seeds {}
    set folders [lsort [glob -directory [file join $good runs] -tails *]]
    foreach run $folders {
        set deck [slurp [file join $good runs $run $run.sp]]
        if {![regexp {set num_threads=1} $deck] || ![regexp {tt_mm} $deck] \
                || ![file exists [file join $good runs $run ngspice.out]]} {
            lappend seeds "$run incomplete"
        }
        regexp {\.option seed=(\d+)} $deck -> seed
        lappend seeds $seed
    }
    list [llength $folders] [llength [lsort -unique $seeds]]
} -result {6 6}

test pelgrom-5.6 {the sigma table holds every area} -body {
    set lines [split [string trim [slurp [file join $good sigmas.txt]]] \n]
    list [lindex $lines 0] [llength $lines]
} -result {{device quantity area_um2 sigma coefficient error} 17}

# ---------------------------------------------------------------- reading

test pelgrom-6.1 {a missing coefficients file fails} -body {
    ::didas::pelgrom::read [file join $work none.tcl]
} -returnCodes error -match glob -result {*cannot read*}

test pelgrom-6.2 {a garbled coefficients file fails} -body {
    set path [file join $work garbled.tcl]
    spit $path [string range [slurp [file join $good coefficients.tcl]] 0 400]
    ::didas::pelgrom::read $path
} -returnCodes error -match glob -result {*not a Tcl dict*}

test pelgrom-6.3 {a coefficient that is not a number fails} -body {
    set path [file join $work word.tcl]
    set text [slurp [file join $good coefficients.tcl]]
    regsub {coefficient +\S+} $text {coefficient eight} text
    spit $path $text
    ::didas::pelgrom::read $path
} -returnCodes error -result "pelgrom: the coefficients file '[file join $work word.tcl]' gives device\
'nfet_g5v0d10v5' the coefficient 'eight', not a finite number above zero"

test pelgrom-6.4 {a file without a device fails} -body {
    set path [file join $work short.tcl]
    set coefficients [::didas::pelgrom::read [file join $good coefficients.tcl]]
    dict unset coefficients devices cap_mim_m3_1
    spit $path $coefficients
    ::didas::pelgrom::read $path
} -returnCodes error -result "pelgrom: the coefficients file '[file join $work short.tcl]' has no device 'cap_mim_m3_1'"

test pelgrom-6.5 {a file with two areas of a device fails} -body {
    set path [file join $work two.tcl]
    set coefficients [::didas::pelgrom::read [file join $good coefficients.tcl]]
    dict set coefficients devices res_xhigh_po areas {1.4 5.6}
    dict set coefficients devices res_xhigh_po sigmas {3.8 1.9}
    spit $path $coefficients
    ::didas::pelgrom::read $path
} -returnCodes error -match glob -result {*three areas or more, not 2, for res_xhigh_po*}

# The good file with one entry changed, written to the work folder.
proc edited {name device key value} {
    global work good
    set coefficients [::didas::pelgrom::read [file join $good coefficients.tcl]]
    dict set coefficients devices $device $key $value
    set path [file join $work $name.tcl]
    spit $path $coefficients
    return $path
}

test pelgrom-6.6 {a coefficient just above zero reads} -body {
    dict get [::didas::pelgrom::read [edited tiny nfet_g5v0d10v5 coefficient 1e-9]] \
        devices nfet_g5v0d10v5 coefficient
} -result 1e-9

test pelgrom-6.7 {an error of zero reads and one just below zero fails} -body {
    set zero [dict get [::didas::pelgrom::read [edited exact res_xhigh_po error 0]] devices res_xhigh_po error]
    set path [edited below res_xhigh_po error -1e-9]
    list $zero [catch {::didas::pelgrom::read $path} message] $message
} -result [list 0 1 "pelgrom: the coefficients file '[file join $work below.tcl]' gives device 'res_xhigh_po'\
the error '-1e-9', not a finite number of zero or more"]

test pelgrom-6.8 {an infinite residual fails} -body {
    ::didas::pelgrom::read [edited wide cap_mim_m3_1 residual 1e999]
} -returnCodes error -result "pelgrom: the coefficients file '[file join $work wide.tcl]' gives device\
'cap_mim_m3_1' the residual '1e999', not a finite number of zero or more"

test pelgrom-6.9 {an infinite area fails before the fit} -body {
    ::didas::pelgrom::read [edited huge pfet_g5v0d10v5 areas {1 4 16 1e999}]
} -returnCodes error -result "pelgrom: the coefficients file '[file join $work huge.tcl]' gives device\
'pfet_g5v0d10v5' the areas '1 4 16 1e999', of which '1e999' is not a finite number"

# ---------------------------------------------------------------- failing runs

test pelgrom-7.1 {the nokit corner fails and leaves nothing behind} -body {
    set target [file join $work nokit]
    set status [catch {::didas::pelgrom::build $target 2 nokit} message]
    list $status [string match *nokit* $message] [file exists $target]
} -result {1 1 0}

test pelgrom-7.2 {a failed build removes an old table} -body {
    set target [file join $work stale]
    file mkdir $target
    file copy [file join $good coefficients.tcl] [file join $good sigmas.txt] $target
    catch {::didas::pelgrom::build $target 2 nokit}
    lsort [glob -nocomplain -directory $target *]
} -result {}

test pelgrom-7.3 {replayed good outputs give the same coefficients} -body {
    set target [file join $work replayed]
    lassign [replayed [replay same] $target] message
    set first  [::didas::pelgrom::read [file join $good coefficients.tcl]]
    set second [::didas::pelgrom::read [file join $target coefficients.tcl]]
    list $message [expr {[dict get $first devices] eq [dict get $second devices]}]
} -result {ok 1}

test pelgrom-7.4 {an empty ngspice output fails} -body {
    replayed [replay empty {nfet_g5v0d10v5 {text {}}}] [file join $work empty]
} -match glob -result {{*values are missing* in the nfet_g5v0d10v5 run, W=1 L=1} 0}

test pelgrom-7.5 {a missing ngspice output fails} -body {
    replayed [replay missing {res_xhigh_po {text {return missing}}}] [file join $work missing]
} -match glob -result {{pool: ngspice failed*res_xhigh_po.sp*} 0}

test pelgrom-7.6 {a truncated ngspice output fails} -body {
    set change {text {string range $text 0 [expr {[string length $text] / 2}]}}
    replayed [replay truncated [list pfet_g5v0d10v5 $change]] [file join $work truncated]
} -match glob -result {{*2 of 250 values are missing* in the pfet_g5v0d10v5 run, W=2 L=2} 0}

test pelgrom-7.7 {a garbled threshold fails} -body {
    set change {text {regsub {(@m\.x2_7\.\S+ = )\S+} $text {\18.0x1e-01}}}
    replayed [replay garbled [list nfet_g5v0d10v5 $change]] [file join $work garbled]
} -match glob -result {{*not a number: '8.0x1e-01' in the nfet_g5v0d10v5 run, W=2 L=2} 0}

test pelgrom-7.8 {a capacitor current of nan fails} -body {
    set change {text {regsub {(mag\(i\(v3_5\)\) = )\S+} $text {\1nan}}}
    replayed [replay nan [list cap_mim_m3_1 $change]] [file join $work nan]
} -match glob -result {{*not a number: 'nan' in the cap_mim_m3_1 run, W=32 L=32} 0}

test pelgrom-7.9 {a garbled pair output fails} -body {
    set change {text {regsub {(v\(b9\) = )\S+} $text {\1-}}}
    replayed [replay pair [list pfet_g5v0d10v5_pair $change]] [file join $work pair]
} -match glob -result {{*not a number: '-' in the pfet_g5v0d10v5 pair run} 0}

test pelgrom-7.10 {a pair spread 1.2 times wider fails the check} -body {
    replayed [replay wide [list nfet_g5v0d10v5_pair [scaled 1.2]]] [file join $work wide]
} -match glob -result {{*nfet_g5v0d10v5 pair spreads by*past 15 %} 0}

test pelgrom-7.11 {a pair spread 0.8 times as wide fails the check} -body {
    replayed [replay narrow [list pfet_g5v0d10v5_pair [scaled 0.8]]] [file join $work narrow]
} -match glob -result {{*pfet_g5v0d10v5 pair spreads by*-2*past 15 %} 0}

test pelgrom-7.12 {a build without PDK_ROOT fails} -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    set status [catch {::didas::pelgrom::build [file join $work nopdk] 2} message]
    set ::env(PDK_ROOT) $saved
    list $status $message [file exists [file join $work nopdk]]
} -result {1 {pelgrom: PDK_ROOT is not set} 0}

# ---------------------------------------------------------------- command

test pelgrom-8.1 {main reports a failed build on stderr and returns 1} -body {
    set path $::env(PATH)
    set ::env(PATH) $fake:$path
    set ::env(PELGROM_REPLAY) [replay main {nfet_g5v0d10v5 {text {}}}]
    set result [pelgrom_main [list -j 2 -o [file join $work main]]]
    set ::env(PATH) $path
    unset ::env(PELGROM_REPLAY)
    lassign $result status report errors
    list $status $report [string match *missing* $errors] [file exists [file join $work main]]
} -result {1 {} 1 0}

test pelgrom-8.2 {an unknown option fails} -body {
    pelgrom_main {-x 2}
} -result {1 {} {usage: didas pelgrom ?-j WORKERS? ?-o FOLDER?}}

test pelgrom-8.3 {an option without a value fails} -body {
    pelgrom_main {-j}
} -result {1 {} {usage: didas pelgrom ?-j WORKERS? ?-o FOLDER?}}

test pelgrom-8.4 {a worker count of zero fails} -body {
    lassign [pelgrom_main [list -j 0 -o [file join $work zero]]] status report errors
    list $status $errors [file exists [file join $work zero]]
} -match glob -result {1 {*worker count*not '0'} 0}

# ---------------------------------------------------------------- whole files
# Both files are written under partial names and renamed together, so a
# file that cannot be written leaves neither.

test pelgrom-10.1 {a sigma table that cannot be written leaves no coefficients file either} -body {
    set target [file join $work unwritable]
    set blocked [::didas::output::partial [file join $target sigmas.txt]]
    file mkdir [file join $blocked keep]
    set status [catch {::didas::pelgrom::write_files $target \
                           [::didas::pelgrom::read [file join $good coefficients.tcl]]} message]
    list $status [string match "pelgrom: cannot write '*sigmas.txt'*" $message] \
        [expr {[lsort [glob -nocomplain -tails -directory $target *]] eq [list [file tail $blocked]]}]
} -result {1 1 1}

test pelgrom-10.2 {a build writes both files whole, with no partial file left} -body {
    lsort [glob -nocomplain -tails -directory $good *]
} -result {coefficients.tcl runs sigmas.txt}

test pelgrom-10.3 {an output folder under a plain file returns 1 with one line and writes nothing} -body {
    set plain [file join $work plain.txt]
    spit $plain plain\n
    lassign [pelgrom_main [list -j 2 -o [file join $plain out]]] status report errors
    list $status [llength [split $errors \n]] [string match "*plain.txt/out*" $errors] [file exists $plain/out]
} -result {1 1 1 0}

# ---------------------------------------------------------------- plot

test pelgrom-9.1 {the plot of the good table is a PNG} -body {
    set png [file join $work vt.png]
    exec $python $plot [file join $good sigmas.txt] $png
    set channel [open $png rb]
    set magic [read $channel 4]
    close $channel
    string equal $magic "\x89PNG"
} -result 1

test pelgrom-9.2 {the plot of a missing table fails and writes no PNG} -body {
    set png [file join $work none.png]
    list [catch {exec $python $plot [file join $work none.txt] $png} message] \
        [string match *plot_pelgrom:* $message] [file exists $png]
} -result {1 1 0}

test pelgrom-9.3 {the plot of a garbled table fails and writes no PNG} -body {
    set source [file join $work garbled.txt]
    spit $source [string map {" vth 16 " " vth 1x6 "} [slurp [file join $good sigmas.txt]]]
    set png [file join $work garbled.png]
    list [catch {exec $python $plot $source $png} message] [string match *not\ a\ number* $message] \
        [file exists $png]
} -result {1 1 0}

test pelgrom-9.4 {the plot of two areas of a FET fails} -body {
    set source [file join $work two.txt]
    set lines [lmap line [split [slurp [file join $good sigmas.txt]] \n] {
        if {[regexp {^nfet\S* vth (16|64) } $line]} continue
        set line
    }]
    spit $source [join $lines \n]
    set png [file join $work two.png]
    list [catch {exec $python $plot $source $png} message] [string match *2\ areas* $message] \
        [file exists $png]
} -result {1 1 0}

# ---------------------------------------------------------------- sizing from a bad file
# didas size at the recorded knobs, which simulates nothing.  Returns the
# exit status, the error text and whether the sizing was written.

proc size_command {name pelgrom} {
    global root work
    set sizing  [file join $work size_$name.tcl]
    set printed [file join $work size_$name.txt]
    set errors  [file join $work size_$name.err]
    file delete -force $sizing
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $root bin didas] size \
                    [file join $root cace dual_refbuf.yaml] -tables [file join $root build didas tables] \
                    -pelgrom $pelgrom -knobs [file join $root didas sizing closure.tcl] -o $sizing \
                    > $printed 2> $errors} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status [string trim [slurp $errors]] [file exists $sizing]]
}

foreach {number name device value} {
    1 zero     nfet_g5v0d10v5 0
    2 infinite nfet_g5v0d10v5 1e999
    3 negative nfet_g5v0d10v5 -8.27
    4 word     nfet_g5v0d10v5 eight
    5 pzero    pfet_g5v0d10v5 0
    6 rnegative res_xhigh_po  -4.57
    7 cnan     cap_mim_m3_1   nan
} {
    test pelgrom-11.$number "didas size refuses a $device coefficient of $value" -body {
        size_command $name [edited coefficient_$name $device coefficient $value]
    } -result [list 1 "pelgrom: the coefficients file '[file join $work coefficient_$name.tcl]' gives device\
'$device' the coefficient '$value', not a finite number above zero" 0]
}

test pelgrom-11.8 {didas size refuses a file without the nfet entry} -body {
    set path [file join $work no_nfet.tcl]
    set coefficients [::didas::pelgrom::read [file join $good coefficients.tcl]]
    dict unset coefficients devices nfet_g5v0d10v5
    spit $path $coefficients
    size_command no_nfet $path
} -result [list 1 "pelgrom: the coefficients file '[file join $work no_nfet.tcl]' has no device 'nfet_g5v0d10v5'" 0]

test pelgrom-11.9 {didas size sizes from the good file and writes a sizing that reads} -body {
    lassign [size_command good [file join $good coefficients.tcl]] status errors written
    list $status $errors $written \
        [dict get [::didas::sizing::read [file join $work size_good.tcl]] kit]
} -result {0 {} 1 sky130}

cleanupTests
