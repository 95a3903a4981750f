# =============================================================================
# schematic.test  Tests of the stage netlist, schematic and symbol writer
# =============================================================================

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root didas]
package require didas
cd $root

set sizing_file build/didas/sizing/dual_refbuf.tcl
set built       build/xschem
set sizing      [::didas::sizing::read $sizing_file]
set stages      [dict keys [dict get $sizing stages]]
set cells       [::didas::core::cell_names $sizing]
set ports       {VDD VSS IBIAS IN OUT V1}
set writer      didas/schematic.tcl
set scratch     [file join build tests schematic-[pid]]
set fresh       [file join $scratch fresh]
file mkdir $scratch

# ---------------------------------------------------------------- helpers

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc first_line {path} {
    return [lindex [split [read_text $path] \n] 0]
}

# Returns the exit status and the merged output of a command.
proc run_command {args} {
    if {[catch {exec {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "cannot run '[lindex $args 0]': $output"
        }
        regsub {\n?child process exited abnormally$} $output {} output
        return [list [lindex $code 2] $output]
    }
    return [list 0 $output]
}

proc schematic_command {source directory} {
    return [run_command [info nameofexecutable] bin/didas schematic $source $directory]
}

proc write_sizing {name sizing} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts $channel $sizing
    close $channel
    return $path
}

# ---------------------------------------------------------------- SPICE parsing

# Joins continuation lines and drops comments, blank lines and quoted values.
proc spice_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return [lmap line $lines { regsub -all {'[^']*'} $line {'expression'} }]
}

# One dict per X instance: name, nets, model and params (keys in lower case).
proc spice_instances {text} {
    set result {}
    foreach line [spice_lines $text] {
        if {[string toupper [string index $line 0]] ne "X"} { continue }
        set tokens [regexp -all -inline {\S+} $line]
        set first [lsearch -glob $tokens *=*]
        if {$first < 0} { set first [llength $tokens] }
        set params {}
        foreach token [lrange $tokens $first end] {
            lassign [split $token =] key value
            dict set params [string tolower $key] $value
        }
        lappend result [dict create \
            name   [lindex $tokens 0] \
            nets   [lrange $tokens 1 $first-2] \
            model  [lindex $tokens $first-1] \
            params $params]
    }
    return $result
}

proc subckt_ports {text stage} {
    foreach line [spice_lines $text] {
        if {[string tolower [lindex $line 0]] eq ".subckt" && [lindex $line 1] eq $stage} {
            return [lrange $line 2 end]
        }
    }
    error "no .subckt $stage"
}

# The lines of one .subckt, since xschem writes the cells below a schematic
# into its netlist too.
proc subckt_text {text cell} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        set words [string tolower [string trim $line]]
        if {!$inside && [lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $cell]} {
            set inside 1
        }
        if {$inside} { lappend lines $line }
        if {$inside && [lindex $words 0] eq ".ends"} { break }
    }
    if {!$inside} { error "no .subckt $cell" }
    return [join $lines \n]
}

proc parameter {instance key} {
    set params [dict get $instance params]
    if {![dict exists $params $key]} { return "" }
    return [dict get $params $key]
}

proc same_number {a b} {
    return [expr {[string is double -strict $a] && [string is double -strict $b] && $a == $b}]
}

# Model, nets, W, L and nf of one instance in a form that ignores case and number format.
proc device_key {instance} {
    set key [list [string tolower [dict get $instance model]] \
                  [string toupper [dict get $instance nets]]]
    foreach name {w l nf} {
        set value [parameter $instance $name]
        lappend key [expr {[string is double -strict $value] ? [format %.6g $value] : $value}]
    }
    return $key
}

# Instances of a stage netlist that carry a multiplier: m= or mult= on a
# transistor or capacitor, or either other than 1 on a resistor segment.
proc multiplied_stage_instances {text} {
    set result {}
    foreach instance [spice_instances $text] {
        set segment [string match sky130_fd_pr__res_* [dict get $instance model]]
        foreach key {m mult} {
            set value [parameter $instance $key]
            if {$value ne "" && !($segment && [same_number $value 1])} {
                lappend result [dict get $instance name]
                break
            }
        }
    }
    return $result
}

# Instances of own subcircuits that carry m= or mult=.
proc multiplied_own_instances {own files} {
    set result {}
    foreach path $files {
        set text [read_text $path]
        if {[file extension $path] eq ".sch"} {
            foreach {- symbol attributes} [regexp -all -inline {\nC \{([^\}]*)\} [^\{]*\{([^\}]*)\}} \n$text] {
                if {[file rootname [file tail $symbol]] in $own
                        && [regexp -nocase {(^|\s)(m|mult)=} $attributes]} {
                    lappend result "[file tail $path]: [lindex [regexp -inline {name=(\S+)} $attributes] 1]"
                }
            }
            continue
        }
        foreach instance [spice_instances $text] {
            if {[dict get $instance model] in $own
                    && ([dict exists $instance params m] || [dict exists $instance params mult])} {
                lappend result "[file tail $path]: [dict get $instance name]"
            }
        }
    }
    return $result
}

# ---------------------------------------------------------------- xschem

# Netlists a schematic with xschem as a .subckt, with its own HOME under build/
# and the schematic's folder on the symbol path for the own cells.
proc xschem_netlist {schematic} {
    global scratch env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, xschem cannot find the kit symbols"
    }
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
    if {![file readable $rcfile]} {
        error "cannot read $rcfile"
    }
    set home   [file normalize [file join $scratch home]]
    set output [file normalize [file join $scratch xschem_out]]
    file mkdir [file join $home .xschem] $output
    set netlist [file join $output [file rootname [file tail $schematic]].spice]
    file delete $netlist
    set symbols [file normalize [file dirname $schematic]]
    lassign [run_command env HOME=$home xschem -n -s -q -x --rcfile $rcfile \
                 --tcl "set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$symbols" \
                 -o $output [file normalize $schematic]] status message
    if {$status != 0 || ![file exists $netlist]} {
        error "xschem did not netlist $schematic (exit status $status): $message"
    }
    return [read_text $netlist]
}

# ---------------------------------------------------------------- generated files

test schematic-1.1 {didas schematic writes netlist, schematic and symbol of every cell} -body {
    lassign [schematic_command $sizing_file $fresh] status output
    list $status [lsort [lmap path [glob -nocomplain -directory $fresh *] { file tail $path }]]
} -result [list 0 [lsort [concat {*}[lmap cell $cells { list $cell.spice $cell.sch $cell.sym }]]]]

test schematic-1.2 {the first line of each netlist says it is generated and by what} -body {
    lmap cell $cells {
        set line [first_line [file join $fresh $cell.spice]]
        if {[string match "*generated by $writer*" $line]} continue
        list $cell.spice $line
    }
} -result {}

test schematic-1.3 {the first line of each schematic says it is generated and by what} -body {
    lmap cell $cells {
        set line [first_line [file join $fresh $cell.sch]]
        if {[string match "*generated by $writer*" $line]} continue
        list $cell.sch $line
    }
} -result {}

test schematic-1.4 {the first line of each symbol says it is generated and by what} -body {
    lmap cell $cells {
        set line [first_line [file join $fresh $cell.sym]]
        if {[string match "*generated by $writer*" $line]} continue
        list $cell.sym $line
    }
} -result {}

test schematic-1.6 {every generated file in xschem/ belongs to a cell of the sizing} -body {
    lmap path [lsort [glob -directory xschem *]] {
        if {![string match "*generated by $writer*" [read_text $path]]} continue
        if {[file exists [file join $fresh [file tail $path]]]} continue
        file tail $path
    }
} -result {}

test schematic-1.7 {the committed files hold no machine path} -body {
    lmap path [lsort [glob -directory xschem *]] {
        if {![regexp {(^|[\s\{"'=])/(work|tmp|opt|home|root|usr)/} [read_text $path]]} continue
        file tail $path
    }
} -result {}

# Sign-off takes a listed cell's sub-circuits from its own netlist file, so
# the netlists of the core and of the top cell carry every cell inside them,
# each defined before it is used.
test schematic-1.9 {the core and top netlists carry the cells inside them, leaves first} -body {
    set result {}
    foreach cell {dual_refbuf_core dual_refbuf} {
        set names {}
        foreach line [split [read_text [file join $fresh $cell.spice]] \n] {
            if {[regexp {^\.subckt (\S+)} $line -> name]} { lappend names $name }
        }
        lappend result $names
    }
    set result
} -result [list [concat $stages refbuf_divider refbuf_bias dual_refbuf_core] \
               [concat $stages refbuf_divider refbuf_bias dual_refbuf_core dual_refbuf]]

# ---------------------------------------------------------------- netlist content

test schematic-2.1 {instance count per role equals its fingers in both stages} -body {
    set misses {}
    foreach stage $stages {
        set found {}
        foreach instance [spice_instances [read_text [file join $fresh $stage.spice]]] {
            if {![regexp {^X(.+)_(\d+)$} [dict get $instance name] -> role index]} {
                lappend misses "$stage: unexpected name [dict get $instance name]"
                continue
            }
            dict lappend found [string tolower $role] $index
        }
        foreach role [::didas::stage::roles] {
            set fingers [dict get $sizing stages $stage devices $role fingers]
            set indices {}
            if {[dict exists $found $role]} { set indices [lsort -integer [dict get $found $role]] }
            set expected {}
            for {set i 1} {$i <= $fingers} {incr i} { lappend expected $i }
            if {$indices ne $expected} {
                lappend misses "$stage $role: fingers $fingers, instances $indices"
            }
        }
    }
    set misses
} -result {}

# A filter segment's width is that of its model, so it carries L alone.
test schematic-2.2 {every instance is one nf=1 finger or one segment with the W and L of the sizing} -body {
    set misses {}
    foreach stage $stages {
        foreach instance [spice_instances [read_text [file join $fresh $stage.spice]]] {
            regexp {^X(.+)_\d+$} [dict get $instance name] -> role
            set device [dict get $sizing stages $stage devices [string tolower $role]]
            set model [dict get $device model]
            set ok [expr {[dict get $instance model] eq "sky130_fd_pr__$model"
                          && [same_number [parameter $instance l] [dict get $device l]]}]
            if {$model eq "cap_mim_m3_1"} {
                set ok [expr {$ok && [same_number [parameter $instance w] [dict get $device w]]
                              && [same_number [parameter $instance mf] 1]}]
            } elseif {[string match res_* $model]} {
                set ok [expr {$ok && [parameter $instance w] eq "" && [parameter $instance nf] eq ""}]
            } else {
                set ok [expr {$ok && [same_number [parameter $instance w] [dict get $device w]]
                              && [parameter $instance nf] eq "1"}]
            }
            if {!$ok} { lappend misses "$stage [dict get $instance name]" }
        }
    }
    set misses
} -result {}

# The kit's resistor symbol writes mult=1 m=1 on every segment, as the
# divider's netlist does; any other multiplier in a stage is refused.
test schematic-2.3 {no transistor or capacitor of the stages carries m= or mult=, no segment more than 1} -body {
    lmap stage $stages { multiplied_stage_instances [read_text [file join $fresh $stage.spice]] }
} -result {{} {}}

set own_subcircuits [lmap path [glob -directory $built *.sym] { file rootname [file tail $path] }]
foreach path [glob -directory $built *.spice] {
    foreach line [spice_lines [read_text $path]] {
        if {[string tolower [lindex $line 0]] eq ".subckt"} { lappend own_subcircuits [lindex $line 1] }
    }
}

test schematic-2.4 {no instance of an own subcircuit carries m= or mult=} -body {
    multiplied_own_instances $own_subcircuits [lsort [concat \
        [glob -nocomplain -directory $built *.spice *.sch] \
        [glob -nocomplain -directory benches *.sp *.spice *.cir]]]
} -result {}

test schematic-2.5 {the multiplier search finds m= and mult= on own stages only} -body {
    multiplied_own_instances {refbuf_stage_vref refbuf_stage_vcm} \
        [list tests/cases/own_subckt_mult.sp tests/cases/own_subckt_mult.sch]
} -result {{own_subckt_mult.sp: XSTAGE_M} {own_subckt_mult.sp: XSTAGE_MULT} {own_subckt_mult.sch: x1}}

test schematic-2.6 {the netlist ports of each cell in order} -body {
    lmap cell $cells { subckt_ports [read_text [file join $fresh $cell.spice]] $cell }
} -result [list $ports $ports {TOP MID LOAD VSS} {VDD VSS IBIAS IB_VREF IB_VCM} \
               {VDD VSS IBIAS VREF_IN VREF_OUT VCM} {VDD VSS IBIAS VREF_IN VREF_OUT VCM}]

test schematic-2.7 {the symbol pins of each cell in order} -body {
    lmap cell $cells {
        lmap {- pin} [regexp -all -inline -line {^B 5 .*\{name=(\S+) } [read_text [file join $fresh $cell.sym]]] { set pin }
    }
} -result [list $ports $ports {TOP MID LOAD VSS} {VDD VSS IBIAS IB_VREF IB_VCM} \
               {VDD VSS IBIAS VREF_IN VREF_OUT VCM} {VDD VSS IBIAS VREF_IN VREF_OUT VCM}]

# The top cell is the core and, from each output to VSS, its decoupling
# array as repeated single MIM fingers.
test schematic-2.8 {the top netlist holds the core and 2 x 56 MIM fingers of 30 x 30 um} -body {
    set found {}
    foreach instance [spice_instances [subckt_text [read_text [file join $fresh dual_refbuf.spice]] dual_refbuf]] {
        set name [dict get $instance name]
        if {$name eq "XCORE"} {
            dict lappend found core [list [dict get $instance model] [dict get $instance nets] [dict get $instance params]]
            continue
        }
        if {![regexp {^XCDEC_(VREF|VCM)_(\d+)$} $name -> output index]} {
            dict lappend found other $name
            continue
        }
        if {[dict get $instance model] ne "sky130_fd_pr__cap_mim_m3_1"
                || ![same_number [parameter $instance w] 30] || ![same_number [parameter $instance l] 30]
                || ![same_number [parameter $instance mf] 1] || [dict size [dict get $instance params]] != 3} {
            dict lappend found odd $name
        }
        dict lappend found $output [list $index [dict get $instance nets]]
    }
    set result [list [dict get $found core]]
    foreach output {VREF VCM} net {VREF_OUT VCM} {
        set fingers [lsort -integer -index 0 [dict get $found $output]]
        lappend result [llength $fingers] [lindex $fingers 0 0] [lindex $fingers end 0] \
            [lsort -unique [lmap finger $fingers { lindex $finger 1 }]]
    }
    lappend result [dict exists $found odd] [dict exists $found other]
} -result {{{dual_refbuf_core {VDD VSS IBIAS VREF_IN VREF_OUT VCM} {}}} 56 1 56 {{VREF_OUT VSS}} 56 1 56 {{VCM VSS}} 0 0}

test schematic-2.9 {the top netlist follows the finger count of the sizing} -body {
    set small $sizing
    dict set small decoupling vref_out fingers 3
    dict set small decoupling vcm fingers 2
    set directory [file join $scratch small]
    lassign [schematic_command [write_sizing small.tcl $small] $directory] status output
    set names [lmap instance [spice_instances [subckt_text [read_text [file join $directory dual_refbuf.spice]] dual_refbuf]] {
        dict get $instance name }]
    list $status $names
} -result {0 {XCORE XCDEC_VREF_1 XCDEC_VREF_2 XCDEC_VREF_3 XCDEC_VCM_1 XCDEC_VCM_2}}

test schematic-2.10 {the stage multiplier search finds m=1 on a finger and m=2 on a segment} -body {
    multiplied_stage_instances [join {
        "XN2_1 D2 G OUT VSS sky130_fd_pr__nfet_g5v0d10v5 L=8 W=20 nf=1 m=1"
        "XN2_2 D2 G OUT VSS sky130_fd_pr__nfet_g5v0d10v5 L=8 W=20 nf=1"
        "XCOMP_1 G VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 mult=1"
        "XFILTER_1 IBIAS NB_1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=19.4 mult=1 m=2"
        "XFILTER_2 NB_1 NB VSS sky130_fd_pr__res_xhigh_po_0p35 L=19.4 mult=1 m=1"
    } \n]
} -result {XN2_1 XCOMP_1 XFILTER_1}

# ---------------------------------------------------------------- bad sizing

test schematic-3.1 {kit nokit exits non-zero, names the kit and writes nothing} -body {
    set directory [file join $scratch nokit]
    lassign [schematic_command tests/cases/sizing_nokit.tcl $directory] status output
    list [expr {$status != 0}] [string match "*unknown kit 'nokit'*" $output] [file exists $directory]
} -result {1 1 0}

test schematic-3.2 {a fault in the second stage leaves an existing folder empty} -body {
    set directory [file join $scratch no_n2]
    file mkdir $directory
    set bad $sizing
    dict unset bad stages refbuf_stage_vcm devices n2
    lassign [schematic_command [write_sizing no_n2.tcl $bad] $directory] status output
    list [expr {$status != 0}] \
         [string match "*stage 'refbuf_stage_vcm' has no device 'n2'*" $output] \
         [glob -nocomplain -directory $directory *]
} -result {1 1 {}}

test schematic-3.3 {a missing sizing file exits non-zero and names the file} -body {
    set directory [file join $scratch missing]
    lassign [schematic_command tests/cases/no_such_sizing.tcl $directory] status output
    list [expr {$status != 0}] [string match "*cannot read*no_such_sizing.tcl*" $output] [file exists $directory]
} -result {1 1 0}

test schematic-3.4 {text that is not a dict exits non-zero} -body {
    set directory [file join $scratch odd]
    lassign [schematic_command tests/cases/sizing_odd.tcl $directory] status output
    list [expr {$status != 0}] [string match "*is not a Tcl dict*" $output] [file exists $directory]
} -result {1 1 0}

foreach {number name edit message} {
    3.6 nowidth   {dict unset bad stages refbuf_stage_vref devices pair_in w}
                  {device 'pair_in' of stage 'refbuf_stage_vref' has no 'w'}
    3.7 badlength {dict set bad stages refbuf_stage_vref devices n1 l 2u}
                  {device 'n1' of stage 'refbuf_stage_vref' has non-numeric l '2u'}
    3.8 half      {dict set bad stages refbuf_stage_vref devices n2 fingers 17.5}
                  {device 'n2' of stage 'refbuf_stage_vref' has fingers '17.5', not a whole number of at least 1}
    3.9 nodevice  {dict set bad stages refbuf_stage_vref devices nokit_device {model nfet_g5v0d10v5 w 1 l 1 fingers 1}}
                  {stage 'refbuf_stage_vref' has unknown device 'nokit_device'}
} {
    test schematic-$number "bad sizing ($name) exits non-zero with its message and writes nothing" -body {
        set directory [file join $scratch $name]
        set bad $sizing
        eval $edit
        lassign [schematic_command [write_sizing $name.tcl $bad] $directory] status output
        list [expr {$status != 0}] [string match "*$message*" $output] [file exists $directory]
    } -result {1 1 0}
}

test schematic-3.10 {a sizing without the VCM stage exits 1, names the stage and writes nothing} -body {
    set directory [file join $scratch no_vcm]
    set bad $sizing
    dict unset bad stages refbuf_stage_vcm
    set path [write_sizing no_vcm.tcl $bad]
    lassign [schematic_command $path $directory] status output
    list $status $output [file exists $directory]
} -result [list 1 "sizing: [file join $scratch no_vcm.tcl] has no stage 'refbuf_stage_vcm'" 0]

test schematic-3.11 {a sizing without the core exits 1 and writes nothing} -body {
    set directory [file join $scratch no_core]
    set bad $sizing
    dict unset bad core
    set path [write_sizing no_core.tcl $bad]
    lassign [schematic_command $path $directory] status output
    list $status $output [file exists $directory]
} -result [list 1 "sizing: [file join $scratch no_core.tcl] has no 'core'" 0]

test schematic-3.15 {a sizing without the decoupling exits 1 and writes nothing} -body {
    set directory [file join $scratch no_decoupling]
    set bad $sizing
    dict unset bad decoupling
    set path [write_sizing no_decoupling.tcl $bad]
    lassign [schematic_command $path $directory] status output
    list $status $output [file exists $directory]
} -result [list 1 "sizing: [file join $scratch no_decoupling.tcl] has no 'decoupling'" 0]

test schematic-3.16 {a garbled decoupling array exits 1, names the array and writes nothing} -body {
    set directory [file join $scratch garbled_decoupling]
    set bad $sizing
    dict set bad decoupling vcm {model cap_mim_m3_1 w 30.0 l}
    set path [write_sizing garbled_decoupling.tcl $bad]
    lassign [schematic_command $path $directory] status output
    list $status $output [file exists $directory]
} -result [list 1 "sizing: decoupling array 'vcm' is not a dict in '[file join $scratch garbled_decoupling.tcl]'" 0]

test schematic-3.12 {a folder under a plain file is refused before any work} -body {
    set plain [file join $scratch plain.txt]
    set channel [open $plain w]
    close $channel
    set directory [file join $plain cells]
    lassign [schematic_command $sizing_file $directory] status output
    list $status $output
} -result [list 1 "didas schematic: DIRECTORY '[file join $scratch plain.txt cells [lindex $cells 0]].spice'\
cannot be written, because '[file normalize [file join $scratch plain.txt]]' is not a writable folder"]

# A folder where one partial file belongs makes the writing fail half-way.
test schematic-3.13 {a failure while writing leaves none of the cells' files} -body {
    set directory [file join $scratch half]
    file mkdir [::didas::output::partial [file join $directory refbuf_bias.sch]]
    set status [catch {::didas::schematic::write_all $sizing $sizing_file $directory} message]
    list $status [llength [split $message \n]] \
         [string match "schematic: cannot write '*refbuf_bias.sch': *" $message] \
         [glob -nocomplain -directory $directory *.spice *.sch *.sym]
} -result {1 1 1 {}}

test schematic-3.5 {a wrong argument count exits 1 with the usage in one line} -body {
    lassign [run_command [info nameofexecutable] bin/didas schematic $sizing_file] status output
    list $status [llength [split [string trim $output] \n]] [string trim $output]
} -result {1 1 {usage: didas schematic SIZING DIRECTORY}}

test schematic-3.14 {an unknown step exits 1 with one line that names it} -body {
    lassign [run_command [info nameofexecutable] bin/didas nokit $sizing_file] status output
    list $status [string trim $output]
} -result {1 {didas: unknown step 'nokit', not one of budget, tables, pelgrom, schematic, prove, size}}

# ---------------------------------------------------------------- xschem round trip

test schematic-4.1 {xschem netlists each schematic with its ports} -body {
    lmap cell $cells { subckt_ports [xschem_netlist [file join $fresh $cell.sch]] $cell }
} -result [list $ports $ports {TOP MID LOAD VSS} {VDD VSS IBIAS IB_VREF IB_VCM} \
               {VDD VSS IBIAS VREF_IN VREF_OUT VCM} {VDD VSS IBIAS VREF_IN VREF_OUT VCM}]

test schematic-4.2 {xschem gives the instance names of the typed netlist} -body {
    set misses {}
    foreach stage $cells {
        set typed [lsort [lmap instance [spice_instances [subckt_text [read_text [file join $fresh $stage.spice]] $stage]] {
            string toupper [dict get $instance name] }]]
        set drawn [lsort [lmap instance [spice_instances [subckt_text [xschem_netlist [file join $fresh $stage.sch]] $stage]] {
            string toupper [dict get $instance name] }]]
        if {$typed ne $drawn} {
            lappend misses "$stage: typed [lindex $typed 0] ([llength $typed]),\
                            xschem [lindex $drawn 0] ([llength $drawn])"
        }
    }
    set misses
} -result {}

test schematic-4.3 {xschem gives the models, nets, W, L and nf of the typed netlist} -body {
    set misses {}
    foreach stage $cells {
        set typed [lsort [lmap instance [spice_instances [subckt_text [read_text [file join $fresh $stage.spice]] $stage]] {
            device_key $instance }]]
        set drawn [lsort [lmap instance [spice_instances [subckt_text [xschem_netlist [file join $fresh $stage.sch]] $stage]] {
            device_key $instance }]]
        foreach key $typed {
            set at [lsearch -exact $drawn $key]
            if {$at < 0} {
                lappend misses "$stage: xschem lacks $key"
            } else {
                set drawn [lreplace $drawn $at $at]
            }
        }
        foreach key $drawn { lappend misses "$stage: xschem adds $key" }
    }
    set misses
} -result {}

# ---------------------------------------------------------------- gate line filter
# The filter of each stage runs from IBIAS through its segments in series
# to NB, which carries the gates of N3 and N4 alone; a stage without a
# filter has no NB.

# Instances of a stage netlist whose names start with a prefix
proc named {text prefix} {
    lmap instance [spice_instances $text] {
        expr {[string match ${prefix}_* [dict get $instance name]] ? $instance : [continue]}
    }
}

# The nets from IBIAS along the segments, each segment taken once
proc chain {segments} {
    set net IBIAS
    set path [list $net]
    set left $segments
    while {[llength $left] > 0} {
        set next ""
        foreach segment $left {
            lassign [dict get $segment nets] a b
            if {$a eq $net} { set next $b } elseif {$b eq $net} { set next $a } else { continue }
            set left [lsearch -all -inline -not -exact $left $segment]
            break
        }
        if {$next eq ""} { break }
        set net $next
        lappend path $net
    }
    return $path
}

test schematic-5.1 {the VCM filter is a chain of its segments from IBIAS to NB with the body on VSS} -body {
    set text [read_text [file join $fresh refbuf_stage_vcm.spice]]
    set segments [named $text XFILTER]
    set filter [dict get $sizing stages refbuf_stage_vcm devices filter]
    set path [chain $segments]
    set bodies [lsort -unique [lmap segment $segments {lindex [dict get $segment nets] 2}]]
    set lengths [lsort -unique [lmap segment $segments {parameter $segment l}]]
    list [expr {[llength $segments] == [dict get $filter fingers]}] [expr {[llength $path] - 1}] \
         [lindex $path 0] [lindex $path end] $bodies [same_number $lengths [dict get $filter l]]
} -result [list 1 [dict get $sizing stages refbuf_stage_vcm devices filter fingers] IBIAS NB VSS 1]

test schematic-5.2 {NB carries the gates of every N3 and N4 finger of the VCM stage and no other terminal} -body {
    set devices [dict get $sizing stages refbuf_stage_vcm devices]
    set gates 0
    set others {}
    foreach instance [spice_instances [read_text [file join $fresh refbuf_stage_vcm.spice]]] {
        set name [dict get $instance name]
        set nets [dict get $instance nets]
        if {[string match XFILTER_* $name] || "NB" ni $nets} { continue }
        if {[regexp {^XN[34]_\d+$} $name] && [lsearch -all $nets NB] eq 1} {
            incr gates
        } else {
            lappend others $name
        }
    }
    list [expr {$gates == [dict get $devices n3 fingers] + [dict get $devices n4 fingers]}] $others
} -result {1 {}}

test schematic-5.3 {a VREF stage without a filter has no NB, and its N3 and N4 gates are on IBIAS} -body {
    set variant $sizing
    dict unset variant stages refbuf_stage_vref devices filter
    set text [::didas::schematic::spice $variant refbuf_stage_vref variant.tcl]
    set gates [lsort -unique [lmap instance [concat [named $text XN3] [named $text XN4]] {
        lindex [dict get $instance nets] 1
    }]]
    set nets [lsort -unique [concat {*}[lmap instance [spice_instances $text] {dict get $instance nets}]]]
    list [llength [named $text XFILTER]] [expr {"NB" in $nets}] $gates
} -result {0 0 IBIAS}

test schematic-5.4 {one generator: a filter given to the VREF stage moves its N3 and N4 gates onto NB} -body {
    set variant $sizing
    dict set variant stages refbuf_stage_vref devices filter {model res_xhigh_po_0p35 w 0.35 l 10.0 fingers 2}
    set instances [::didas::stage::instances $variant refbuf_stage_vref]
    set result {}
    foreach instance $instances {
        if {[dict get $instance role] in {n3 filter} && [dict get $instance index] <= 2} {
            lappend result [dict get $instance name] [dict get $instance terminals]
        }
    }
    set result
} -result {N3_1 {V1 NB VSS VSS} N3_2 {V1 NB VSS VSS} FILTER_1 {IBIAS NB_1 VSS} FILTER_2 {NB_1 NB VSS}}

test schematic-5.5 {a filter of one segment runs from IBIAS straight to NB} -body {
    set variant $sizing
    dict set variant stages refbuf_stage_vcm devices filter fingers 1
    lmap instance [::didas::stage::instances $variant refbuf_stage_vcm] {
        expr {[dict get $instance role] eq "filter" ? [dict get $instance terminals] : [continue]}
    }
} -result {{IBIAS NB VSS}}

# ---------------------------------------------------------------- end

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
