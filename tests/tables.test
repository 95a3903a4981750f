# =============================================================================
# tables.test  Device tables, their reader and their lookup
# =============================================================================

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root didas]
package require didas

set work      [file join $root build tests tables]
set synthetic [file join $work synthetic]
set real      [file join $work real]
file delete -force $work
file mkdir $synthetic

# ---------------------------------------------------------------- synthetic tables
# A small grid with known figures.  gm/ID falls linearly from 20 to 5 over
# VGS, so ID is an exponential of a parabola.  cgg_w and vth are linear in
# L, VDS and VSB and do not depend on VGS, so the lookup must give them
# exactly; scale multiplies cgg_w.

set grid_lengths {1.2 1.8}
set grid_vds     {0.5 1.0}
set grid_vsb     {0 0.5}
set grid_vgs     {0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0}
set columns      {l vds vsb vgs id_w gm_w gmb_w gds_w cgg_w cgs_w cgd_w vth}

proc cgg_of {length vds vsb scale} {
    expr {$scale * (1e-15 + 2e-16 * $length + 3e-17 * $vds + 5e-17 * $vsb)}
}

proc vth_of {length vds vsb} {
    expr {0.5 + 0.1 * $length - 0.02 * $vds + 0.2 * $vsb}
}

proc synthetic_text {device corner temperature {scale 1.0} {lengths ""}} {
    global grid_lengths grid_vds grid_vsb grid_vgs columns
    if {$lengths eq ""} { set lengths $grid_lengths }
    set text "# synthetic table\n"
    append text "device      $device\ncorner      $corner\ntemperature $temperature\nwidth       10\n"
    append text "length      $lengths\nvds         $grid_vds\nvsb         $grid_vsb\n"
    append text "vgs         $grid_vgs\ncolumns     $columns\n"
    foreach length $lengths {
        foreach vds $grid_vds {
            foreach vsb $grid_vsb {
                foreach vgs $grid_vgs {
                    set ratio [expr {20.0 - 15.0 * $vgs}]
                    set id [expr {1e-7 / $length * exp(20.0 * $vgs - 7.5 * $vgs * $vgs)}]
                    set gm [expr {$ratio * $id}]
                    set cgg [cgg_of $length $vds $vsb $scale]
                    append text [format "%s %s %s %s %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9f\n" \
                                     $length $vds $vsb $vgs $id $gm [expr {0.3 * $gm}] [expr {0.01 * $id}] \
                                     $cgg [expr {0.7 * $cgg}] [expr {0.1 * $cgg}] [vth_of $length $vds $vsb]]
                }
            }
        }
    }
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc synthetic_table {folder device corner temperature {scale 1.0}} {
    file mkdir $folder
    write_file [file join $folder ${device}_${corner}_$temperature.table] \
        [synthetic_text $device $corner $temperature $scale]
}

synthetic_table $synthetic nfet_g5v0d10v5 tt 27
set good [file join $synthetic nfet_g5v0d10v5_tt_27.table]

proc look {length vds vsb gm_id} {
    ::didas::tables::lookup $::synthetic nfet_g5v0d10v5 tt 27 $length $vds $vsb $gm_id
}

# ---------------------------------------------------------------- reading

test tables-1.1 {a good table reads with its grid} -body {
    set table [::didas::tables::read $good]
    list [dict get $table length] [dict get $table vds] [dict get $table vsb] [llength [dict get $table vgs]] \
        [dict size [dict get $table curves]]
} -result {{1.2 1.8} {0.5 1.0} {0 0.5} 11 8}

test tables-1.2 {a table without the column gds_w fails} -body {
    set lines {}
    foreach line [split [string trimright [read_file $good] \n] \n] {
        if {[string match columns* $line]} {
            set line [string map {" gds_w" ""} $line]
        } elseif {[string is double -strict [lindex $line 0]]} {
            set line [join [lreplace $line 7 7] " "]
        }
        lappend lines $line
    }
    ::didas::tables::read [write_file [file join $work column.table] [join $lines \n]\n]
} -returnCodes error -match glob -result {*line 10 has no column 'gds_w'}

test tables-1.3 {a field that is not a number fails and names its line} -body {
    set lines [split [read_file $good] \n]
    lset lines 20 [string map {e-0 x-0} [lindex $lines 20]]
    ::didas::tables::read [write_file [file join $work word.table] [join $lines \n]]
} -returnCodes error -match glob -result {*word.table' line 21 holds '*x-0*', not a number}

test tables-1.4 {a truncated row fails} -body {
    set text [string range [read_file $good] 0 end-30]
    ::didas::tables::read [write_file [file join $work truncated.table] $text]
} -returnCodes error -match glob -result {*line 98 holds * fields, not 12}

test tables-1.5 {a table missing its last row fails} -body {
    set lines [lrange [split [string trimright [read_file $good] \n] \n] 0 end-1]
    ::didas::tables::read [write_file [file join $work short.table] [join $lines \n]\n]
} -returnCodes error -match glob -result {*holds 87 rows, not the 88 of its grid}

test tables-1.6 {a NaN fails} -body {
    set lines [split [read_file $good] \n]
    lset lines 30 [lreplace [lindex $lines 30] 8 8 nan]
    ::didas::tables::read [write_file [file join $work nan.table] [join $lines \n]]
} -returnCodes error -match glob -result {*line 31 holds 'nan', not a number}

test tables-1.7 {a row off its grid point fails} -body {
    set lines [split [read_file $good] \n]
    lset lines 12 [lreplace [lindex $lines 12] 3 3 0.15]
    ::didas::tables::read [write_file [file join $work point.table] [join $lines \n]]
} -returnCodes error -match glob -result {*line 13 is at L, VDS, VSB, VGS '1.2 0.5 0 0.15', not '1.2 0.5 0 0.2'}

test tables-1.8 {a header line out of order fails} -body {
    set text [string map {"corner      tt\n" ""} [read_file $good]]
    ::didas::tables::read [write_file [file join $work header.table] $text]
} -returnCodes error -match glob -result {*line 3 holds 'temperature', not 'corner'}

test tables-1.9 {a missing table file fails} -body {
    ::didas::tables::read [file join $work none.table]
} -returnCodes error -match glob -result {*cannot read table*}

test tables-1.10 {a table of a corner not in the kit fails} -body {
    ::didas::tables::read [write_file [file join $work nokit.table] \
                               [synthetic_text nfet_g5v0d10v5 nokit 27]]
} -returnCodes error -match glob -result {*corner 'nokit' is not a process corner of sky130A*}

test tables-1.11 {a table with a negative ID fails} -body {
    set lines [split [read_file $good] \n]
    lset lines 40 [lreplace [lindex $lines 40] 4 4 -1e-9]
    ::didas::tables::read [write_file [file join $work negative.table] [join $lines \n]]
} -returnCodes error -match glob -result {*negative id_w*}

# ---------------------------------------------------------------- lookup inside the grid

test tables-2.1 {a grid point gives the table's figures} -body {
    set point [look 1.2 0.5 0 11.0]
    list [format %.6f [dict get $point vgs]] [format %.6f [expr {[dict get $point gm_w] / [dict get $point id_w]}]] \
        [format %.4e [dict get $point cgg_w]] [format %.6f [dict get $point vth]]
} -result {0.600000 11.000000 1.2550e-15 0.610000}

test tables-2.2 {L, VDS and VSB interpolate linearly} -body {
    set point [look 1.5 0.75 0.25 9.5]
    list [expr {abs([dict get $point cgg_w] / [cgg_of 1.5 0.75 0.25 1.0] - 1.0) < 1e-6}] \
         [expr {abs([dict get $point vth] - [vth_of 1.5 0.75 0.25]) < 1e-8}] \
         [format %.6f [dict get $point vgs]]
} -result {1 1 0.700000}

test tables-2.3 {gm/ID between VGS points interpolates between them} -body {
    set point [look 1.8 1.0 0.5 12.5]
    format %.4f [dict get $point vgs]
} -result 0.5000

test tables-2.4 {every key of the lookup is there} -body {
    lsort [dict keys [look 1.2 0.6 0.1 10]]
} -result {cgd_w cgg_w cgs_w gds_w gm_gds gm_id gm_w gmb_w id_w vgs vth}

test tables-2.5 {gm/gds is gm over gds} -body {
    set point [look 1.2 0.5 0 11.0]
    format %.4f [expr {[dict get $point gm_gds] / ([dict get $point gm_w] / [dict get $point gds_w])}]
} -result 1.0000

# ---------------------------------------------------------------- table edges

foreach {number length vds vsb gm_id result} {
    1  1.201 0.7   0.2   10  inside
    2  1.199 0.7   0.2   10  {length 1.199 um is outside the table's 1.2 to 1.8 um in the model bin 1 to 2 um}
    3  1.799 0.7   0.2   10  inside
    4  1.801 0.7   0.2   10  {length 1.801 um is outside the table's 1.2 to 1.8 um in the model bin 1 to 2 um}
    5  1.5   0.501 0.2   10  inside
    6  1.5   0.499 0.2   10  {VDS 0.499 V is outside the table's 0.5 to 1.0 V}
    7  1.5   0.999 0.2   10  inside
    8  1.5   1.001 0.2   10  {VDS 1.001 V is outside the table's 0.5 to 1.0 V}
    9  1.5   0.7   0.001 10  inside
    10 1.5   0.7   -0.001 10 {VSB -0.001 V is outside the table's 0 to 0.5 V}
    11 1.5   0.7   0.499 10  inside
    12 1.5   0.7   0.501 10  {VSB 0.501 V is outside the table's 0 to 0.5 V}
    13 1.5   0.7   0.2   19.99 inside
    14 1.5   0.7   0.2   20.01 {gm/ID 20.01 S/A is outside the table's 5 to 20 S/A*}
    15 1.5   0.7   0.2   5.01  inside
    16 1.5   0.7   0.2   4.99  {gm/ID 4.99 S/A is outside the table's 5 to 20 S/A*}
    17 1.2   0.5   0     10    inside
    18 1.8   1.0   0.5   10    inside
} {
    test tables-3.$number "L $length, VDS $vds, VSB $vsb and gm/ID $gm_id against the edges" -body {
        if {[catch {look $length $vds $vsb $gm_id} message]} {
            return $message
        }
        return inside
    } -match glob -result [expr {$result eq "inside" ? "inside" : "tables: $result"}]
}

# ---------------------------------------------------------------- model bins
# A second synthetic table samples the bins 1 to 2 um and 2 to 4 um.  Its
# altered copy has ten times the cgg at the 1.8 um sample, which a lookup
# in the upper bin must not see.

set bin_lengths {1.2 1.8 2.5 3.5}
set binned  [file join $work binned]
set altered [file join $work altered]
file mkdir $binned $altered
write_file [file join $binned nfet_g5v0d10v5_tt_27.table] [synthetic_text nfet_g5v0d10v5 tt 27 1.0 $bin_lengths]
set lines {}
foreach line [split [synthetic_text nfet_g5v0d10v5 tt 27 1.0 $bin_lengths] \n] {
    if {[lindex $line 0] eq "1.8"} {
        set line [join [lreplace $line 8 8 [format %.9e [expr {10 * [lindex $line 8]}]]] " "]
    }
    lappend lines $line
}
write_file [file join $altered nfet_g5v0d10v5_tt_27.table] [join $lines \n]

proc binned_look {folder length} {
    ::didas::tables::lookup $folder nfet_g5v0d10v5 tt 27 $length 0.7 0.2 10
}

test tables-11.1 {a lookup inside the upper bin gives the figures that are linear in L} -body {
    set point [binned_look $binned 3.0]
    list [expr {abs([dict get $point cgg_w] / [cgg_of 3.0 0.7 0.2 1.0] - 1.0) < 1e-6}] \
         [expr {abs([dict get $point vth] - [vth_of 3.0 0.7 0.2]) < 1e-8}]
} -result {1 1}

test tables-11.2 {the upper bin does not see the altered sample of the lower bin, the lower bin does} -body {
    set same {}
    foreach length {2.5 3.0 3.5 1.5} {
        set plain   [dict get [binned_look $binned $length] cgg_w]
        set changed [dict get [binned_look $altered $length] cgg_w]
        lappend same [expr {abs($changed / $plain - 1.0) < 1e-9}]
    }
    set same
} -result {1 1 1 0}

foreach {number length result} {
    3  2      {length 2 um is on the edge between the model bins 1 to 2 um and 2 to 4 um}
    4  2.0    {length 2.0 um is on the edge between the model bins 1 to 2 um and 2 to 4 um}
    5  1      {length 1 um is on the edge between the model bins 0.8 to 1 um and 1 to 2 um}
    6  1.95   {length 1.95 um is outside the table's 1.2 to 1.8 um in the model bin 1 to 2 um}
    7  2.05   {length 2.05 um is outside the table's 2.5 to 3.5 um in the model bin 2 to 4 um}
    8  2.2    {length 2.2 um is outside the table's 2.5 to 3.5 um in the model bin 2 to 4 um}
    9  3.9    {length 3.9 um is outside the table's 2.5 to 3.5 um in the model bin 2 to 4 um}
    10 6      {length 6 um is in the model bin 4 to 8 um, where the table has no length}
    11 0.4    {length 0.4 um is outside the model bins, 0.5 to 100 um}
    12 100    {length 100 um is on an edge of the model bin 20 to 100 um}
    13 long   {length 'long' is not a number}
    14 2.5    inside
    15 3.5    inside
} {
    test tables-11.$number "a lookup at L $length against the model bins" -body {
        if {[catch {binned_look $binned $length} message]} {
            return $message
        }
        return inside
    } -result [expr {$result eq "inside" ? "inside" : "tables: $result"}]
}

test tables-11.16 {a table that samples a length on an edge fails} -body {
    ::didas::tables::read [write_file [file join $work edge.table] \
                               [synthetic_text nfet_g5v0d10v5 tt 27 1.0 {1.2 2}]]
} -returnCodes error -match glob \
  -result {tables: '*edge.table' lists length 2 um, which is on the edge between the model bins 1 to 2 um and 2 to 4 um}

test tables-11.17 {a length just either side of an edge takes the bin on its side} -body {
    list [::didas::tables::bin 1.999] [::didas::tables::bin 2.001] [::didas::tables::bin 7.99] [::didas::tables::bin 8.01]
} -result {{1 2} {2 4} {4 8} {8 20}}

test tables-11.18 {the spans of the build's samples, one a bin} -body {
    ::didas::tables::spans $::didas::tables::lengths
} -result {{1.1 1.9} {2.1 3.9} {4.1 7.9} {8.1 16}}

test tables-11.19 {every bin that the build samples holds at least two samples} -body {
    set counts {}
    foreach length $::didas::tables::lengths {
        dict incr counts [::didas::tables::bin $length]
    }
    dict filter $counts value 1
} -result {}

test tables-11.20 {spans of samples with one on an edge fail} -body {
    ::didas::tables::spans {1.5 4 6}
} -returnCodes error -result {tables: length 4 um is on the edge between the model bins 2 to 4 um and 4 to 8 um}

# ---------------------------------------------------------------- names

test tables-4.1 {a lookup at a corner not in the kit fails} -body {
    ::didas::tables::lookup $synthetic nfet_g5v0d10v5 nokit 27 1.5 0.7 0.2 10
} -returnCodes error -match glob -result {*corner 'nokit' is not a process corner of sky130A*}

test tables-4.2 {a lookup at a kit corner without a table fails} -body {
    ::didas::tables::lookup $synthetic nfet_g5v0d10v5 ss 27 1.5 0.7 0.2 10
} -returnCodes error -match glob -result {*no table of nfet_g5v0d10v5 at ss and 27 C*}

test tables-4.3 {a lookup at a temperature without a table fails} -body {
    ::didas::tables::lookup $synthetic nfet_g5v0d10v5 tt 85 1.5 0.7 0.2 10
} -returnCodes error -match glob -result {*at tt and 85 C*found: nfet_g5v0d10v5_tt_27.table*}

test tables-4.4 {a device without a table fails} -body {
    ::didas::tables::lookup $synthetic nfet_01v8 tt 27 1.5 0.7 0.2 10
} -returnCodes error -match glob -result {*device 'nfet_01v8' has no table*}

test tables-4.5 {a gm/ID that is not a number fails} -body {
    look 1.5 0.7 0.2 ten
} -returnCodes error -match glob -result {*gm/ID 'ten' is not a number above zero}

test tables-4.6 {a build at a corner not in the kit fails and writes nothing} -body {
    set folder [file join $work nokit]
    set status [catch {::didas::tables::build $folder 1 nokit 27} message]
    list $status $message [llength [glob -nocomplain -directory $folder *.table]]
} -match glob -result {1 {*corner 'nokit' is not a process corner of sky130A*} 0}

test tables-4.7 {load of an empty folder fails} -body {
    file mkdir [file join $work empty]
    ::didas::tables::load [file join $work empty]
} -returnCodes error -match glob -result {*holds no table}

# ---------------------------------------------------------------- worst corner

foreach {number extreme tt_scale ss_scale corner scale} {
    1 greatest 1.2 1.0 tt 1.2
    2 greatest 1.0 1.2 ss 1.2
    3 least    1.0 1.2 tt 1.0
    4 least    1.2 1.0 ss 1.0
} {
    test tables-5.$number "the $extreme cgg, tt at $tt_scale and ss at $ss_scale" -body {
        set folder [file join $work worst$number]
        synthetic_table $folder nfet_g5v0d10v5 tt 27 $tt_scale
        synthetic_table $folder nfet_g5v0d10v5 ss 27 $ss_scale
        set pick [::didas::tables::worst $folder nfet_g5v0d10v5 1.5 0.7 0.2 10 cgg_w $extreme {tt ss} 27]
        list [dict get $pick corner] [dict get $pick temperature] \
            [format %.4f [expr {[dict get $pick value] / [cgg_of 1.5 0.7 0.2 1.0]}]]
    } -result [list $corner 27 [format %.4f $scale]]
}

test tables-5.5 {the worst of a figure lookup does not give fails} -body {
    ::didas::tables::worst $synthetic nfet_g5v0d10v5 1.5 0.7 0.2 10 gain greatest tt 27
} -returnCodes error -match glob -result {*no figure 'gain'*}

test tables-5.6 {the worst over a corner without a table fails} -body {
    ::didas::tables::worst $synthetic nfet_g5v0d10v5 1.5 0.7 0.2 10 cgg_w greatest {tt ss} 27
} -returnCodes error -match glob -result {*no table of nfet_g5v0d10v5 at ss*}

# ---------------------------------------------------------------- ngspice build
# One corner at two temperatures, so the second temperature comes from a
# changed temperature inside the run.

test tables-6.1 {a build of tt at 27 C and 125 C writes four tables that read back} -body {
    set files [::didas::tables::build $real 2 tt {27 125}]
    set names {}
    foreach path $files {
        set table [::didas::tables::read $path]
        lappend names [file tail $path] [dict get $table temperature]
    }
    list $names [llength [glob -nocomplain -directory [file join $real runs tt] *.dat]] \
        [llength [glob -nocomplain -directory $real *.partial]]
} -result {{nfet_g5v0d10v5_tt_27.table 27 pfet_g5v0d10v5_tt_27.table 27 nfet_g5v0d10v5_tt_125.table 125 pfet_g5v0d10v5_tt_125.table 125} 0 0}

test tables-6.2 {gm, gds and cgg of the table are within 2 % of a single-device .op} -body {
    set rows [::didas::tables::check $real 2 tt 125]
    set outside {}
    foreach row $rows {
        lassign $row device figure expected simulated deviation
        puts [format "    %s %-8s table %.4e  op %.4e  %+.3f %%" $device $figure $expected $simulated $deviation]
        if {abs($deviation) > 2.0} { lappend outside "$device $figure" }
    }
    list [llength $rows] $outside
} -result {8 {}}

test tables-6.3 {a table 3 % off in gds fails the check} -body {
    set folder [file join $work off]
    file mkdir $folder
    file copy -force [file join $real pfet_g5v0d10v5_tt_125.table] $folder
    set lines {}
    foreach line [split [string trimright [read_file [file join $real nfet_g5v0d10v5_tt_125.table]] \n] \n] {
        if {[string is double -strict [lindex $line 0]]} {
            set line [join [lreplace $line 7 7 [format %.6e [expr {1.03 * [lindex $line 7]}]]] " "]
        }
        lappend lines $line
    }
    write_file [file join $folder nfet_g5v0d10v5_tt_125.table] [join $lines \n]\n
    ::didas::tables::check $folder 2 tt 125
} -returnCodes error -match glob -result {*off the .op by more than 2.0 %: nfet_g5v0d10v5 gds_w +2.* %}

test tables-6.4 {a check whose bias is outside the table fails} -body {
    ::didas::tables::check $synthetic 1 tt 27
} -returnCodes error -result {tables: length 3 um is in the model bin 2 to 4 um, where the table has no length}

test tables-6.5 {the real tables look up inside and fail just past the VDS edge} -body {
    set inside [::didas::tables::lookup $real pfet_g5v0d10v5 tt 27 3 3.299 1.2 10]
    catch {::didas::tables::lookup $real pfet_g5v0d10v5 tt 27 3 3.301 1.2 10} outside
    list [expr {[dict get $inside vgs] > 0.5 && [dict get $inside vgs] < 2.5}] $outside
} -result {1 {tables: VDS 3.301 V is outside the table's 0.1 to 3.3 V}}

test tables-6.6 {a nfet sees less VGS at 125 C than at 27 C at the same gm/ID} -body {
    set cold [::didas::tables::lookup $real nfet_g5v0d10v5 tt 27  6 1.2 1.0 12]
    set hot  [::didas::tables::lookup $real nfet_g5v0d10v5 tt 125 6 1.2 1.0 12]
    expr {[dict get $hot vgs] < [dict get $cold vgs]}
} -result 1

# L interpolates between the 2.1 um and 3 um samples alone: 2.5 um is
# 4/9 of the way from one to the other.
test tables-6.7 {a real lookup at 2.5 um is the mix of the 2.1 um and 3 um samples} -body {
    set mixed [::didas::tables::lookup $real nfet_g5v0d10v5 tt 27 2.5 1.2 1.0 12]
    set lower [::didas::tables::lookup $real nfet_g5v0d10v5 tt 27 2.1 1.2 1.0 12]
    set upper [::didas::tables::lookup $real nfet_g5v0d10v5 tt 27 3   1.2 1.0 12]
    set fraction [expr {0.4 / 0.9}]
    lmap key {vgs gm_w cgg_w} {
        set expected [expr {(1 - $fraction) * [dict get $lower $key] + $fraction * [dict get $upper $key]}]
        expr {abs([dict get $mixed $key] / $expected - 1.0) < 1e-9}
    }
} -result {1 1 1}

test tables-6.8 {a real lookup on the 2 um edge and between the last sample and the edge fails} -body {
    set messages {}
    foreach length {2 1.95} {
        catch {::didas::tables::lookup $real pfet_g5v0d10v5 tt 27 $length 0.7 0.0 10} message
        lappend messages $message
    }
    set messages
} -result {{tables: length 2 um is on the edge between the model bins 1 to 2 um and 2 to 4 um} {tables: length 1.95 um is outside the table's 1.1 to 1.9 um in the model bin 1 to 2 um}}

# ---------------------------------------------------------------- failed runs
# Stand-ins for ngspice come first in PATH.  Each build goes into a folder
# that already holds tables, which the failed step must remove.

proc failed_build {stand_in name} {
    global root work real
    set folder [file join $work $name]
    file mkdir $folder
    foreach path [glob -directory $real *_27.table] {
        file copy -force $path $folder
    }
    set saved $::env(PATH)
    set ::env(PATH) "[file join $root tests cases $stand_in]:$saved"
    set status [catch {::didas::tables::build $folder 1 tt 27} message]
    set ::env(PATH) $saved
    list $status $message [llength [glob -nocomplain -directory $folder *.table *.partial]]
}

test tables-7.1 {a failing ngspice stops the step and leaves no table} -body {
    failed_build tables_failing failing
} -match glob -result {1 {pool: ngspice failed*} 0}

test tables-7.2 {a garbled ngspice value stops the step and leaves no table} -body {
    failed_build tables_garbled garbled
} -match glob -result {1 {*nfet_g5v0d10v5_27.dat' line 5 holds '*x-0*', not a number} 0}

set sweep [file join $work garbled runs tt pfet_g5v0d10v5_27.dat]

test tables-7.3 {the intact sweep file of that run reads} -body {
    dict size [::didas::tables::sweeps $sweep pfet_g5v0d10v5]
} -result 420

test tables-7.4 {a sweep file with a truncated row fails} -body {
    set path [write_file [file join $work truncated.dat] [string range [read_file $sweep] 0 end-100]]
    ::didas::tables::sweeps $path pfet_g5v0d10v5
} -returnCodes error -match glob -result {*line 4690 holds * fields, not 135}

test tables-7.5 {a sweep file missing a row fails} -body {
    set lines [lrange [split [string trimright [read_file $sweep] \n] \n] 0 end-1]
    ::didas::tables::sweeps [write_file [file join $work short.dat] [join $lines \n]] pfet_g5v0d10v5
} -returnCodes error -match glob -result {*holds 4689 lines, not 4690}

test tables-7.6 {a sweep file at the wrong VDS fails} -body {
    set lines [split [read_file $sweep] \n]
    lset lines 2 [lreplace [lindex $lines 2] 1 1 2.00000000e-01]
    ::didas::tables::sweeps [write_file [file join $work drain.dat] [join $lines \n]] pfet_g5v0d10v5
} -returnCodes error -match glob -result {*line 3 is at VGS *, VDS 0.2, VB 0.0, not at VGS 0.025, VDS 0.1, VB -0}

test tables-7.7 {a missing sweep file fails} -body {
    ::didas::tables::sweeps [file join $work none.dat] pfet_g5v0d10v5
} -returnCodes error -match glob -result {*ngspice wrote no sweep file*}

# ---------------------------------------------------------------- command

test tables-8.1 {an unknown option prints the usage and returns 1} -body {
    ::didas::tables::main {-x 1}
} -errorOutput "usage: didas tables ?-j WORKERS? ?-o FOLDER?\n" -result 1

test tables-8.2 {a worker count of zero returns 1} -body {
    ::didas::tables::main [list -j 0 -o [file join $work zero]]
} -errorOutput "tables: the worker count must be a whole number of 1 or more, not '0'\n" -result 1

# ---------------------------------------------------------------- check before publish
# didas tables at 125 C alone, so that its five runs stay short.  The
# tables keep their partial names until the .op check has passed.

proc tables_main {folder limit} {
    set temperatures $::didas::tables::temperatures
    set limit_percent $::didas::tables::limit_percent
    set ::didas::tables::temperatures 125
    set ::didas::tables::limit_percent $limit
    set status [catch {::didas::tables::main [list -j 2 -o $folder]} result]
    set ::didas::tables::temperatures $temperatures
    set ::didas::tables::limit_percent $limit_percent
    if {$status} { error $result }
    list $result [llength [glob -nocomplain -directory $folder *.table]] \
        [llength [glob -nocomplain -directory $folder *.partial]]
}

test tables-10.1 {a failed .op check leaves no table, finished or partial, and load refuses the folder} -body {
    set folder [file join $work unchecked]
    set outcome [tables_main $folder 0.001]
    lappend outcome [catch {::didas::tables::load $folder} message] $message
} -match glob -result {1 0 0 1 {tables: folder '*unchecked' holds no table}} \
  -errorOutput "tables: the tables in '*unchecked' are off the .op by more than 0.001 %: *\n"

test tables-10.2 {a passed .op check publishes every table under its finished name} -body {
    tables_main [file join $work checked] 2.0
} -match glob -result {0 10 0} -output "*tables = 10*"

# Empty files stand for the tables, since load refuses the folder before
# it reads any.
proc names {folder suffix {left_out {}}} {
    file mkdir $folder
    foreach corner [::didas::tables::corners] {
        foreach temperature $::didas::tables::temperatures {
            foreach device $::didas::tables::devices {
                set name [::didas::tables::name $device $corner $temperature]
                if {$name ne $left_out} { close [open [file join $folder $name$suffix] w] }
            }
        }
    }
}

test tables-10.3 {load refuses a folder of partial tables and names it} -body {
    set folder [file join $work partial]
    names $folder .partial
    ::didas::tables::load $folder
} -returnCodes error -match glob \
  -result {tables: folder '*partial' holds no table, only 30 partial tables of a didas tables step that did not pass its checks}

test tables-10.4 {load refuses a folder without one of its tables and names both} -body {
    set folder [file join $work incomplete]
    names $folder "" pfet_g5v0d10v5_fs_-40.table
    ::didas::tables::load $folder
} -returnCodes error -match glob \
  -result {tables: folder '*incomplete' holds 29 of its 30 tables, without pfet_g5v0d10v5_fs_-40.table}

test tables-10.5 {an output folder that is a plain file returns 1 with one line} -body {
    set plain [write_file [file join $work plain.txt] plain\n]
    ::didas::tables::main [list -j 2 -o $plain]
} -match glob -result 1 -errorOutput "tables: -o '*plain.txt' is a file, not a folder\n"

# ---------------------------------------------------------------- plot

set python [file join $root build cace-venv bin python]
set plot   [file join $root didas plot_tables.py]

test tables-9.1 {the plot of the built tables is a PNG} -body {
    set png [file join $work tables.png]
    exec $python $plot $real $png 2>@1
    set channel [open $png rb]
    set magic [read $channel 8]
    close $channel
    list [expr {$magic eq "\x89PNG\r\n\x1a\n"}] [expr {[file size $png] > 20000}]
} -result {1 1}

test tables-9.2 {the plot of an empty folder fails and writes no PNG} -body {
    set png [file join $work empty.png]
    set status [catch {exec $python $plot [file join $work empty] $png 2>@1} message]
    list $status $message [file exists $png]
} -match glob -result {1 {*holds no table*} 0}

test tables-9.3 {the plot of a garbled table fails} -body {
    set folder [file join $work plot_garbled]
    file mkdir $folder
    file copy -force [file join $work word.table] [file join $folder nfet_g5v0d10v5_tt_27.table]
    set status [catch {exec $python $plot $folder [file join $work garbled.png] 2>@1} message]
    list $status $message
} -match glob -result {1 {*line 21 holds '*x-0*', not a number*}}

cleanupTests
