# =============================================================================
# sizing.test  Tests of the sizing file reader
# =============================================================================

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root didas]
package require didas

set sizing_file [file join $root build didas sizing dual_refbuf.tcl]
set cases       [file join $root tests cases]
set scratch     [file join $root build tests sizing-[pid]]
file mkdir $scratch

# ---------------------------------------------------------------- helpers

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Edits a copy of the real sizing (variable sizing), writes it out and reads it.
proc read_variant {edit} {
    global sizing_file
    set sizing [::didas::sizing::read $sizing_file]
    eval $edit
    return [::didas::sizing::read [write_text variant.tcl $sizing\n]]
}

proc device {sizing stage role key} {
    return [dict get $sizing stages $stage devices $role $key]
}

# Runs didas schematic on a copy of the real sizing changed by edit, into a
# folder of its own.  Returns the exit status, the merged output and the
# count of files written, or -1 where the folder was not made.
proc schematic_variant {name edit} {
    global root sizing_file scratch
    set sizing [::didas::sizing::read $sizing_file]
    eval $edit
    set path   [write_text $name.tcl $sizing\n]
    set folder [file join $scratch $name]
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $root bin didas] schematic $path $folder 2>@1} \
             output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "cannot run didas schematic: $output"
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set written [expr {[file isdirectory $folder] ? [llength [glob -nocomplain -directory $folder *]] : -1}]
    return [list $status $output $written]
}

# ---------------------------------------------------------------- files

test sizing-1.1 {the real sizing file reads with both stages} -body {
    dict keys [dict get [::didas::sizing::read $sizing_file] stages]
} -result {refbuf_stage_vref refbuf_stage_vcm}

test sizing-1.2 {a missing file fails} -body {
    ::didas::sizing::read [file join $cases no_such_sizing.tcl]
} -returnCodes error -match glob -result {sizing: cannot read file '*no_such_sizing.tcl'}

test sizing-1.3 {a key without a value is not a dict} -body {
    ::didas::sizing::read [file join $cases sizing_odd.tcl]
} -returnCodes error -match glob -result {sizing: '*sizing_odd.tcl' is not a Tcl dict}

test sizing-1.4 {an unclosed brace is not a dict} -body {
    ::didas::sizing::read [file join $cases sizing_unbalanced.tcl]
} -returnCodes error -match glob -result {sizing: '*sizing_unbalanced.tcl' is not a Tcl dict}

test sizing-1.5 {a file of comments only names the missing kit} -body {
    ::didas::sizing::read [file join $cases sizing_empty.tcl]
} -returnCodes error -match glob -result {sizing: *sizing_empty.tcl has no 'kit'}

test sizing-1.6 {the committed sizing and the sizing cases of other tests read} -body {
    lmap name {didas/sizing/dual_refbuf.tcl tests/cases/sizing_first_cut.tcl
               tests/cases/sizing_didas.tcl tests/cases/sizing_large.tcl} {
        dict get [::didas::sizing::read [file join $root $name]] kit
    }
} -result {sky130 sky130 sky130 sky130}

# ---------------------------------------------------------------- kit and stages

test sizing-2.1 {kit nokit fails} -body {
    read_variant {dict set sizing kit nokit}
} -returnCodes error -match glob -result {sizing: unknown kit 'nokit' in *}

test sizing-2.2 {a stage without n2 fails} -body {
    read_variant {dict unset sizing stages refbuf_stage_vref devices n2}
} -returnCodes error -match glob -result {sizing: stage 'refbuf_stage_vref' has no device 'n2' in '*'}

test sizing-2.3 {the second stage is checked as well} -body {
    read_variant {dict unset sizing stages refbuf_stage_vcm devices n4}
} -returnCodes error -match glob -result {sizing: stage 'refbuf_stage_vcm' has no device 'n4' in '*'}

test sizing-2.4 {an unknown device role fails} -body {
    read_variant {
        dict set sizing stages refbuf_stage_vref devices n5 \
            {model nfet_g5v0d10v5 w 4.0 l 4.0 fingers 1}
    }
} -returnCodes error -match glob -result {sizing: stage 'refbuf_stage_vref' has unknown device 'n5' in '*'}

test sizing-2.5 {an empty stage list fails} -body {
    read_variant {dict set sizing stages {}}
} -returnCodes error -match glob -result {sizing: * has no stages}

# A repeated role is still a valid Tcl dict, and the later entry silently wins.
test sizing-2.6 {a device role given twice fails} -body {
    set channel [open $sizing_file r]
    set text [read $channel]
    close $channel
    set line [lindex [regexp -inline -line {^[ \t]*n2[ \t].*$} $text] 0]
    if {$line eq ""} { error "test setup: no n2 line in the sizing file" }
    set twice [string map [list $line "$line\n[string map {18 17} $line]"] $text]
    ::didas::sizing::read [write_text twice.tcl $twice]
} -returnCodes error -match glob -result {sizing: *'n2'*}

test sizing-2.7 {an unknown key in a stage fails} -body {
    read_variant {dict set sizing stages refbuf_stage_vref output 1.0}
} -returnCodes error -match glob -result {sizing: *stage 'refbuf_stage_vref'*unknown key 'output'*}

# The core instantiates both stages, so a sizing without one of them or
# without the core would give a core netlist of a cell never written.
test sizing-2.8 {a sizing without the VCM stage fails and names the file and the stage} -body {
    read_variant {dict unset sizing stages refbuf_stage_vcm}
} -returnCodes error -result "sizing: [file join $scratch variant.tcl] has no stage 'refbuf_stage_vcm'"

test sizing-2.9 {a sizing without the VREF stage fails and names the file and the stage} -body {
    read_variant {dict unset sizing stages refbuf_stage_vref}
} -returnCodes error -result "sizing: [file join $scratch variant.tcl] has no stage 'refbuf_stage_vref'"

test sizing-2.10 {a sizing without the core fails and names the file} -body {
    read_variant {dict unset sizing core}
} -returnCodes error -result "sizing: [file join $scratch variant.tcl] has no 'core'"

test sizing-2.11 {a stage that the core does not instantiate fails} -body {
    read_variant {dict set sizing stages refbuf_stage_nokit [dict get $sizing stages refbuf_stage_vcm]}
} -returnCodes error -result "sizing: [file join $scratch variant.tcl] has unknown key 'refbuf_stage_nokit'"

# ---------------------------------------------------------------- devices

test sizing-3.1 {a device without w fails} -body {
    read_variant {dict unset sizing stages refbuf_stage_vref devices n1 w}
} -returnCodes error -match glob -result {sizing: device 'n1' of stage 'refbuf_stage_vref' has no 'w' in '*'}

test sizing-3.2 {a non-numeric l fails} -body {
    read_variant {dict set sizing stages refbuf_stage_vref devices n1 l abc}
} -returnCodes error -match glob -result {sizing: device 'n1' of stage 'refbuf_stage_vref' has non-numeric l 'abc' in '*'}

test sizing-3.3 {fingers 2.5 fails} -body {
    read_variant {dict set sizing stages refbuf_stage_vref devices n2 fingers 2.5}
} -returnCodes error -match glob -result {sizing: device 'n2' of stage 'refbuf_stage_vref' has fingers '2.5', not a whole number of at least 1 in '*'}

test sizing-3.4 {fingers 0 fails} -body {
    read_variant {dict set sizing stages refbuf_stage_vref devices n2 fingers 0}
} -returnCodes error -match glob -result {sizing: device 'n2' of stage 'refbuf_stage_vref' has fingers '0', not a whole number of at least 1 in '*'}

test sizing-3.5 {an unknown model fails} -body {
    read_variant {dict set sizing stages refbuf_stage_vref devices n1 model nokit_nfet}
} -returnCodes error -match glob -result {sizing: device 'n1' of stage 'refbuf_stage_vref' has unknown model 'nokit_nfet' in '*'}

test sizing-3.6 {an unknown key in a device fails} -body {
    read_variant {dict set sizing stages refbuf_stage_vref devices n2 mult 2}
} -returnCodes error -match glob -result {sizing: device 'n2' of stage 'refbuf_stage_vref' has unknown key 'mult' in '*'}

test sizing-3.7 {a device without fingers fails} -body {
    read_variant {dict unset sizing stages refbuf_stage_vref devices n3 fingers}
} -returnCodes error -match glob -result {sizing: device 'n3' of stage 'refbuf_stage_vref' has no 'fingers' in '*'}

test sizing-3.8 {a device that is not a dict fails} -body {
    read_variant {dict set sizing stages refbuf_stage_vref devices n3 {model}}
} -returnCodes error -match glob -result {sizing: device 'n3' of stage 'refbuf_stage_vref' is not a dict in '*'}

# ---------------------------------------------------------------- limits

test sizing-4.1 {nfet w 0.42 passes} -body {
    device [read_variant {dict set sizing stages refbuf_stage_vref devices n1 w 0.42}] \
        refbuf_stage_vref n1 w
} -result 0.42

test sizing-4.2 {nfet w 0.41 fails} -body {
    read_variant {dict set sizing stages refbuf_stage_vref devices n1 w 0.41}
} -returnCodes error -match glob -result {sizing: device 'n1' of stage 'refbuf_stage_vref' has w 0.41 below the kit minimum 0.42 in '*'}

test sizing-4.3 {pfet w 0.42 passes} -body {
    device [read_variant {dict set sizing stages refbuf_stage_vref devices pair_in w 0.42}] \
        refbuf_stage_vref pair_in w
} -result 0.42

test sizing-4.4 {pfet w 0.41 fails} -body {
    read_variant {dict set sizing stages refbuf_stage_vref devices pair_in w 0.41}
} -returnCodes error -match glob -result {sizing: device 'pair_in' of stage 'refbuf_stage_vref' has w 0.41 below the kit minimum 0.42 in '*'}

# The kit minimum of 0.5 um is the lower edge of the first model bin, so the
# shortest FET that reads is 0.7 um, the margin above the edge at 0.6 um.
test sizing-4.5 {nfet l 0.5 fails on the edge of the first model bin} -body {
    read_variant {dict set sizing stages refbuf_stage_vref devices n1 l 0.5}
} -returnCodes error -match glob -result {sizing: device 'n1' of stage 'refbuf_stage_vref' has l 0.5 within 0.1 um of the model bin edge at 0.5 um in '*'}

test sizing-4.6 {nfet l 0.49 fails} -body {
    read_variant {dict set sizing stages refbuf_stage_vref devices n1 l 0.49}
} -returnCodes error -match glob -result {sizing: device 'n1' of stage 'refbuf_stage_vref' has l 0.49 below the kit minimum 0.5 in '*'}

test sizing-4.7 {pfet l 0.7 passes} -body {
    device [read_variant {dict set sizing stages refbuf_stage_vcm devices tail l 0.7}] \
        refbuf_stage_vcm tail l
} -result 0.7

test sizing-4.8 {pfet l 0.49 fails} -body {
    read_variant {dict set sizing stages refbuf_stage_vcm devices tail l 0.49}
} -returnCodes error -match glob -result {sizing: device 'tail' of stage 'refbuf_stage_vcm' has l 0.49 below the kit minimum 0.5 in '*'}

test sizing-4.9 {MIM w 30 passes} -body {
    device [read_variant {dict set sizing stages refbuf_stage_vref devices comp w 30}] \
        refbuf_stage_vref comp w
} -result 30

test sizing-4.10 {MIM w 30.01 fails} -body {
    read_variant {dict set sizing stages refbuf_stage_vref devices comp w 30.01}
} -returnCodes error -match glob -result {sizing: device 'comp' of stage 'refbuf_stage_vref' has w 30.01 above the kit maximum 30.0 in '*'}

test sizing-4.11 {MIM l 30 passes} -body {
    device [read_variant {dict set sizing stages refbuf_stage_vref devices comp l 30}] \
        refbuf_stage_vref comp l
} -result 30

test sizing-4.12 {MIM l 30.01 fails} -body {
    read_variant {dict set sizing stages refbuf_stage_vref devices comp l 30.01}
} -returnCodes error -match glob -result {sizing: device 'comp' of stage 'refbuf_stage_vref' has l 30.01 above the kit maximum 30.0 in '*'}

test sizing-4.13 {MIM w 2 passes} -body {
    device [read_variant {dict set sizing stages refbuf_stage_vref devices comp w 2}] \
        refbuf_stage_vref comp w
} -result 2

test sizing-4.14 {MIM w 1.99 fails} -body {
    read_variant {dict set sizing stages refbuf_stage_vref devices comp w 1.99}
} -returnCodes error -match glob -result {sizing: device 'comp' of stage 'refbuf_stage_vref' has w 1.99 below the kit minimum 2.0 in '*'}

# ---------------------------------------------------------------- decoupling

test sizing-5.1 {the real sizing holds a cap_mim_m3_1 array on each output} -body {
    set decoupling [dict get [::didas::sizing::read $sizing_file] decoupling]
    list [dict keys $decoupling] [dict get $decoupling vref_out model] [dict get $decoupling vcm model]
} -result {{vref_out vcm} cap_mim_m3_1 cap_mim_m3_1}

test sizing-5.2 {a sizing without the decoupling fails and names the file} -body {
    read_variant {dict unset sizing decoupling}
} -returnCodes error -result "sizing: [file join $scratch variant.tcl] has no 'decoupling'"

test sizing-5.3 {a decoupling section of one word fails} -body {
    read_variant {dict set sizing decoupling vref_out}
} -returnCodes error -result "sizing: the decoupling is not a dict in '[file join $scratch variant.tcl]'"

test sizing-5.4 {a decoupling section without the VCM array fails} -body {
    read_variant {dict unset sizing decoupling vcm}
} -returnCodes error -result "sizing: decoupling has no 'vcm' in '[file join $scratch variant.tcl]'"

test sizing-5.5 {an array on an output that the top cell does not have fails} -body {
    read_variant {dict set sizing decoupling vdd [dict get $sizing decoupling vcm]}
} -returnCodes error -result "sizing: decoupling has unknown key 'vdd' in '[file join $scratch variant.tcl]'"

test sizing-5.6 {an array that is not a dict fails} -body {
    read_variant {dict set sizing decoupling vcm {model cap_mim_m3_1 w}}
} -returnCodes error -result "sizing: decoupling array 'vcm' is not a dict in '[file join $scratch variant.tcl]'"

test sizing-5.7 {an array without fingers fails} -body {
    read_variant {dict unset sizing decoupling vref_out fingers}
} -returnCodes error -result "sizing: decoupling array 'vref_out' has no 'fingers' in '[file join $scratch variant.tcl]'"

test sizing-5.8 {an array of fingers 0 fails} -body {
    read_variant {dict set sizing decoupling vref_out fingers 0}
} -returnCodes error -result "sizing: decoupling array 'vref_out' has fingers '0', not a whole number of at least 1 in '[file join $scratch variant.tcl]'"

test sizing-5.9 {an array of fingers 56.5 fails} -body {
    read_variant {dict set sizing decoupling vcm fingers 56.5}
} -returnCodes error -result "sizing: decoupling array 'vcm' has fingers '56.5', not a whole number of at least 1 in '[file join $scratch variant.tcl]'"

test sizing-5.10 {an array of another model fails} -body {
    read_variant {dict set sizing decoupling vcm model nfet_g5v0d10v5}
} -returnCodes error -result "sizing: the decoupling array 'vcm' is nfet_g5v0d10v5, not cap_mim_m3_1 in '[file join $scratch variant.tcl]'"

test sizing-5.11 {an array finger of w 30 passes and of w 30.01 fails} -body {
    list [dict get [read_variant {dict set sizing decoupling vref_out w 30}] decoupling vref_out w] \
         [catch {read_variant {dict set sizing decoupling vref_out w 30.01}} message] $message
} -result [list 30 1 "sizing: decoupling array 'vref_out' has w 30.01 above the kit maximum 30.0 in '[file join $scratch variant.tcl]'"]

test sizing-5.12 {a non-numeric array length fails} -body {
    read_variant {dict set sizing decoupling vcm l 30u}
} -returnCodes error -result "sizing: decoupling array 'vcm' has non-numeric l '30u' in '[file join $scratch variant.tcl]'"
# ---------------------------------------------------------------- filter
# The gate line filter is an optional role: a string of equal res_xhigh_po
# segments, fingers being their count in series.

test sizing-6.1 {the built sizing filters both stages} -body {
    set read [::didas::sizing::read $sizing_file]
    list [dict get $read stages refbuf_stage_vcm devices filter model] \
         [dict get $read stages refbuf_stage_vref devices filter model]
} -result {res_xhigh_po_0p35 res_xhigh_po_0p35}

test sizing-6.2 {a filter of the 0.69 um resistor on the VREF stage passes} -body {
    device [read_variant {
        dict set sizing stages refbuf_stage_vref devices filter \
            {model res_xhigh_po_0p69 w 0.69 l 40.0 fingers 4}
    }] refbuf_stage_vref filter fingers
} -result 4

test sizing-6.3 {a filter of a transistor model fails} -body {
    read_variant {dict set sizing stages refbuf_stage_vcm devices filter model nfet_g5v0d10v5}
} -returnCodes error -match glob -result {sizing: device 'filter' of stage 'refbuf_stage_vcm' has model 'nfet_g5v0d10v5', not one of res_xhigh_po_0p35, *, res_xhigh_po_5p73 in '*'}

test sizing-6.4 {a filter of an unknown resistor fails} -body {
    read_variant {dict set sizing stages refbuf_stage_vcm devices filter model res_xhigh_po_nokit}
} -returnCodes error -match glob -result {sizing: device 'filter' of stage 'refbuf_stage_vcm' has model 'res_xhigh_po_nokit', not one of *}

test sizing-6.5 {a filter of zero segments fails} -body {
    read_variant {dict set sizing stages refbuf_stage_vcm devices filter fingers 0}
} -returnCodes error -match glob -result {sizing: device 'filter' of stage 'refbuf_stage_vcm' has fingers '0', not a whole number of segments of at least 1 in '*'}

test sizing-6.6 {a filter of one segment passes} -body {
    device [read_variant {dict set sizing stages refbuf_stage_vcm devices filter fingers 1}] \
        refbuf_stage_vcm filter fingers
} -result 1

test sizing-6.7 {a filter without its length fails} -body {
    read_variant {dict unset sizing stages refbuf_stage_vcm devices filter l}
} -returnCodes error -match glob -result {sizing: device 'filter' of stage 'refbuf_stage_vcm' has no 'l' in '*'}

test sizing-6.8 {a filter without its model fails} -body {
    read_variant {dict unset sizing stages refbuf_stage_vcm devices filter model}
} -returnCodes error -match glob -result {sizing: device 'filter' of stage 'refbuf_stage_vcm' has no 'model' in '*'}

test sizing-6.9 {a filter wider than its model fails} -body {
    read_variant {dict set sizing stages refbuf_stage_vcm devices filter w 0.69}
} -returnCodes error -match glob -result {sizing: device 'filter' of stage 'refbuf_stage_vcm' has w '0.69', not the width 0.35 of res_xhigh_po_0p35 in '*'}

test sizing-6.10 {filter segments of 0.5 um pass and of 0.49 um fail} -body {
    set short [device [read_variant {dict set sizing stages refbuf_stage_vcm devices filter l 0.5}] \
                   refbuf_stage_vcm filter l]
    list $short [catch {read_variant {dict set sizing stages refbuf_stage_vcm devices filter l 0.49}} message] $message
} -match glob -result {0.5 1 {sizing: device 'filter' of stage 'refbuf_stage_vcm' has l 0.49 below the kit minimum 0.5 in '*'}}

test sizing-6.11 {a non-numeric filter length fails} -body {
    read_variant {dict set sizing stages refbuf_stage_vcm devices filter l 19.4u}
} -returnCodes error -match glob -result {sizing: device 'filter' of stage 'refbuf_stage_vcm' has non-numeric l '19.4u' in '*'}

test sizing-6.12 {a filter with an unknown key fails} -body {
    read_variant {dict set sizing stages refbuf_stage_vcm devices filter mult 2}
} -returnCodes error -match glob -result {sizing: device 'filter' of stage 'refbuf_stage_vcm' has unknown key 'mult' in '*'}

test sizing-6.13 {a filter that is not a dict fails} -body {
    read_variant {dict set sizing stages refbuf_stage_vcm devices filter {res_xhigh_po_0p35}}
} -returnCodes error -match glob -result {sizing: device 'filter' of stage 'refbuf_stage_vcm' is not a dict in '*'}

# ---------------------------------------------------------------- finite numbers
# Each bad number through didas schematic: exit 1, the file, the place and
# the key named, and no folder made.

set vref "stage 'refbuf_stage_vref'"
foreach {number name edit message} {
    1  w_inf       {dict set sizing stages refbuf_stage_vref devices ncas_fb w 1e999}
                   {device 'ncas_fb' of $vref has w '1e999', not a finite number}
    2  w_minus_inf {dict set sizing stages refbuf_stage_vref devices ncas_fb w -1e999}
                   {device 'ncas_fb' of $vref has w '-1e999', not a finite number}
    3  w_zero      {dict set sizing stages refbuf_stage_vref devices ncas_fb w 0}
                   {device 'ncas_fb' of $vref has w 0 below the kit minimum 0.42}
    4  w_negative  {dict set sizing stages refbuf_stage_vref devices ncas_fb w -2}
                   {device 'ncas_fb' of $vref has w -2 below the kit minimum 0.42}
    5  w_word      {dict set sizing stages refbuf_stage_vref devices ncas_fb w wide}
                   {device 'ncas_fb' of $vref has non-numeric w 'wide'}
    6  l_inf       {dict set sizing stages refbuf_stage_vref devices ncas_fb l 1e999}
                   {device 'ncas_fb' of $vref has l '1e999', not a finite number}
    7  l_nan       {dict set sizing stages refbuf_stage_vref devices ncas_fb l nan}
                   {device 'ncas_fb' of $vref has l 'nan', not a finite number}
    8  l_missing   {dict unset sizing stages refbuf_stage_vref devices ncas_fb l}
                   {device 'ncas_fb' of $vref has no 'l'}
    9  fingers_inf {dict set sizing stages refbuf_stage_vref devices ncas_fb fingers 1e999}
                   {device 'ncas_fb' of $vref has fingers '1e999', not a whole number of at least 1}
    10 filter_inf  {dict set sizing stages refbuf_stage_vcm devices filter l 1e999}
                   {device 'filter' of stage 'refbuf_stage_vcm' has l '1e999', not a finite number}
    11 divider_inf {dict set sizing core divider l 1e999}
                   {the divider segment length '1e999' is not a finite number}
    12 comp_inf    {dict set sizing stages refbuf_stage_vref devices comp w 1e999}
                   {device 'comp' of $vref has w '1e999', not a finite number}
    13 bypass_inf  {dict set sizing core bypass l -1e999}
                   {device 'bypass' of stage 'core' has l '-1e999', not a finite number}
    14 array_inf   {dict set sizing decoupling vcm w 1e999}
                   {decoupling array 'vcm' has w '1e999', not a finite number}
    15 bias_inf    {dict set sizing core bias share_vref w 1e999}
                   {device 'share_vref' of stage 'core' has w '1e999', not a finite number}
    16 input_inf   {dict set sizing stages refbuf_stage_vcm input 1e999}
                   {stage 'refbuf_stage_vcm' has input '1e999', not a finite number}
    17 input_zero  {dict set sizing stages refbuf_stage_vcm input 0}
                   {stage 'refbuf_stage_vcm' has input 0, not above zero}
    18 input_minus {dict set sizing stages refbuf_stage_vcm input -0.5}
                   {stage 'refbuf_stage_vcm' has input -0.5, not above zero}
} {
    test sizing-7.$number "didas schematic refuses a sizing of $name and writes nothing" -body {
        schematic_variant $name $edit
    } -result [list 1 "sizing: [subst $message] in '[file join $scratch $name.tcl]'" -1]
}

# ---------------------------------------------------------------- bin edges
# A 5 V FET length keeps at least 0.1 um from each model bin edge (0.5, 0.6,
# 0.8, 1, 2, 4, 8, 20 and 100 um); exactly 0.1 um away is clear.  Between
# 0.8 and 1 um only 0.9 um is clear, so 0.89 um fails on the edge at 0.8 um.

foreach {number length edge} {
    1  1     1
    2  2     2
    3  4     4
    4  8     8
    5  1.09  1
    6  0.91  1
    7  0.89  0.8
    8  1.91  2
    9  2.09  2
    10 0.69  0.6
    11 20.05 20
} {
    test sizing-8.$number "didas schematic refuses ncas_fb at L $length, near the edge at $edge um" -body {
        schematic_variant edge_$number [list dict set sizing stages refbuf_stage_vref devices ncas_fb l $length]
    } -result [list 1 "sizing: device 'ncas_fb' of stage 'refbuf_stage_vref' has l $length within 0.1 um\
of the model bin edge at $edge um in '[file join $scratch edge_$number.tcl]'" -1]
}

foreach {number length} {
    12 1.1
    13 1.11
    14 0.9
    15 1.9
    16 1.89
    17 2.1
    18 0.7
} {
    test sizing-8.$number "didas schematic takes ncas_fb at L $length and writes every view" -body {
        lassign [schematic_variant clear_$number \
                     [list dict set sizing stages refbuf_stage_vref devices ncas_fb l $length]] status output written
        set netlist [file join $scratch clear_$number refbuf_stage_vref.spice]
        list $status $written [regexp -all "XNCAS_FB_\\d+ \[^\n\]* L=$length " [read_file $netlist]]
    } -result {0 18 6}
}

test sizing-8.19 {an edge length in the VCM stage fails} -body {
    read_variant {dict set sizing stages refbuf_stage_vcm devices n4 l 4.05}
} -returnCodes error -match glob -result {sizing: device 'n4' of stage 'refbuf_stage_vcm' has l 4.05 within 0.1 um of the model bin edge at 4 um in '*'}

test sizing-8.20 {an edge length of a bias device of the core fails} -body {
    read_variant {dict set sizing core bias share_vcm l 8.0}
} -returnCodes error -match glob -result {sizing: device 'share_vcm' of stage 'core' has l 8.0 within 0.1 um of the model bin edge at 8 um in '*'}

test sizing-8.21 {MIM fingers and filter segments have no length bins} -body {
    set sizing [read_variant {
        dict set sizing stages refbuf_stage_vref devices comp l 4.0
        dict set sizing stages refbuf_stage_vcm devices filter l 2.0
    }]
    list [device $sizing refbuf_stage_vref comp l] [device $sizing refbuf_stage_vcm filter l]
} -result {4.0 2.0}

test sizing-8.22 {a missing key is named before any edge} -body {
    read_variant {
        dict set sizing stages refbuf_stage_vref devices ncas_fb l 1
        dict unset sizing stages refbuf_stage_vcm devices n4 w
    }
} -returnCodes error -match glob -result {sizing: device 'n4' of stage 'refbuf_stage_vcm' has no 'w' in '*'}

# ---------------------------------------------------------------- number test

foreach {number value result} {
    1 1e999   0
    2 -1e999  0
    3 Inf     0
    4 nan     0
    5 1.5     1
    6 -8.27   1
    7 1e-999  1
    8 1.5u    0
    9 {}      0
} {
    test sizing-9.$number "is_number of '$value'" -body {
        ::didas::sizing::is_number $value
    } -result $result
}

# ---------------------------------------------------------------- end

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
