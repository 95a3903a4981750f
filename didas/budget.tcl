# =============================================================================
# budget.tcl  Settling, decoupling and current budget from the datasheet
# =============================================================================

namespace eval ::didas::budget {
    # Inversion levels and fixed lines of the current budget.  The gm/ID of a
    # device comes from the EKV interpolation at its inversion coefficient
    # until the device tables exist.
    variable assumptions {
        slope         1.3
        follower_ic   0.3
        pair_ic       1.0
        ota_gm        60e-6
        mirror_ratio  3
        replica       2.5e-6
        bias          4e-6
    }
    variable outputs {vref vcm}
    variable boltzmann 1.380649e-23
    variable charge    1.602176634e-19
}

# ---------------------------------------------------------------- helpers

# Thermal voltage kT/q at a temperature in C.
proc ::didas::budget::thermal {celsius} {
    variable boltzmann
    variable charge
    expr {$boltzmann * ($celsius + 273.15) / $charge}
}

# gm/ID of the EKV interpolation: 2 / (n UT (1 + sqrt(1 + 4 IC))).
proc ::didas::budget::gm_id {slope ut ic} {
    expr {2.0 / ($slope * $ut * (1.0 + sqrt(1.0 + 4.0 * $ic)))}
}

# Whether every figure of a dict is a finite number.
proc ::didas::budget::finite {figures} {
    dict for {figure amount} $figures {
        if {![::didas::datasheet::is_number $amount]} { return 0 }
    }
    return 1
}

# ---------------------------------------------------------------- one output
# The load steps from its worst precharge level to the output level.

proc ::didas::budget::output {level units unit_cap precharges window resolution lsb decoupling} {
    set steps {}
    foreach precharge $precharges {
        lappend steps [expr {abs($level - $precharge)}]
    }
    set step [::didas::measure::largest $steps]
    set load [expr {$units * $unit_cap}]
    set charge [expr {$load * $step}]
    set epsilon [expr {2.0 ** -($resolution + 1)}]
    set linear [expr {0.9 * $window}]
    set fug [expr {-log($epsilon) / (2 * acos(-1) * $linear)}]

    dict set figures level     $level
    dict set figures step      $step
    dict set figures load      $load
    dict set figures charge    $charge
    dict set figures slew      [expr {$charge / (0.1 * $window)}]
    dict set figures fug       $fug
    dict set figures half_lsb_decoupling [expr {$charge / ($lsb / 2.0)}]
    if {$decoupling ne ""} {
        set total [expr {$decoupling + $load}]
        set droop [expr {$charge / $total}]
        set ratio [expr {max($droop / ($lsb / 2.0), 1.0)}]
        set fdroop [expr {log($ratio) / (2 * acos(-1) * $linear)}]
        dict set figures droop     $droop
        dict set figures gm        [expr {2 * acos(-1) * $fug * $total}]
        dict set figures fug_droop $fdroop
        dict set figures gm_droop  [expr {2 * acos(-1) * $fdroop * $total}]
    }
    return $figures
}

# ---------------------------------------------------------------- budget
# The settling figures of both outputs need no kit and no corner; the
# current budget needs both.

proc ::didas::budget::settling {sheet} {
    set resolution [::didas::datasheet::count $sheet resolution 1 24]
    set window     [::didas::datasheet::positive $sheet settle_time]
    set reference  [::didas::datasheet::positive $sheet vref_in]
    set unit_cap   [::didas::datasheet::positive $sheet dac_unit_cap]
    set decoupling ""
    if {[::didas::datasheet::has $sheet decoupling]} {
        set decoupling [::didas::datasheet::positive $sheet decoupling]
    }
    set lsb [expr {$reference / 2.0 ** $resolution}]

    dict set budget resolution $resolution
    dict set budget window     $window
    dict set budget reference  $reference
    dict set budget lsb        $lsb
    dict set budget decoupling $decoupling
    foreach name {vref vcm} level [list $reference [expr {$reference / 2.0}]] {
        set units [::didas::datasheet::count $sheet ${name}_load_units 1 1000000]
        set precharges [::didas::datasheet::values $sheet ${name}_precharge]
        set arguments [list $level $units $unit_cap $precharges $window $resolution $lsb $decoupling]
        # extreme values overflow the figures
        set failed [catch {output {*}$arguments} figures options]
        if {$failed && [lindex [dict get $options -errorcode] 0] ne "ARITH"} {
            return -options $options $figures
        }
        if {$failed || ![finite $figures]} {
            ::didas::datasheet::fail $sheet "the conditions take the [string toupper $name] figures beyond the range of a number"
        }
        dict set budget $name $figures
        if {[dict get $budget $name step] <= 0} {
            ::didas::datasheet::fail $sheet "condition '${name}_precharge' leaves the load no step"
        }
    }
    return $budget
}

proc ::didas::budget::compute {sheet} {
    set budget [settling $sheet]
    dict set budget current [current $sheet $budget]
    return $budget
}

# Why a datasheet has no current budget, or an empty string where it has
# one.  A sheet with a supply_current limit always has one, so that a
# missing kit or corner is refused there.
proc ::didas::budget::without_current {sheet} {
    if {[dict exists $sheet parameters supply_current]} { return "" }
    set missing {}
    if {![dict exists $sheet PDK]} {
        lappend missing "no kit (key 'PDK')"
    }
    if {![::didas::datasheet::has $sheet corner]} {
        lappend missing "no process corner (condition 'corner')"
    }
    if {[llength $missing] == 0} { return "" }
    return "the datasheet names [join $missing { and }]"
}

# The budget of any datasheet: the current budget where it can be made, or
# the reason it is not under the key without_current.
proc ::didas::budget::sheet_budget {sheet} {
    set reason [without_current $sheet]
    if {$reason eq ""} { return [compute $sheet] }
    set budget [settling $sheet]
    dict set budget without_current $reason
    return $budget
}

# ---------------------------------------------------------------- current
# At the slow corner and the hottest temperature, where gm/ID is least.  The
# followers are sized from their own droop, which the f_ug rule of a
# full-scale step overstates; the same lines at the f_ug rule are summed too.

proc ::didas::budget::current {sheet budget} {
    variable assumptions
    set corners [::didas::datasheet::corners $sheet]
    if {"ss" ni $corners} {
        ::didas::datasheet::fail $sheet "condition 'corner' lacks ss, where the current budget is made"
    }
    if {[dict get $budget decoupling] eq ""} {
        ::didas::datasheet::fail $sheet "condition 'decoupling' is missing, and the current budget needs it"
    }
    set hot [::didas::measure::largest [::didas::datasheet::values $sheet temperature]]
    set unit    [::didas::datasheet::unit $sheet supply_current]
    set maximum [::didas::datasheet::bound $sheet supply_current maximum]
    set limit   [expr {$maximum * [::didas::datasheet::scale $sheet "parameter 'supply_current'" $unit]}]
    if {$limit <= 0} {
        ::didas::datasheet::fail $sheet "parameter 'supply_current' has the maximum $maximum $unit, which is not above zero"
    }

    set ut [thermal $hot]
    set slope [dict get $assumptions slope]
    set follower [gm_id $slope $ut [dict get $assumptions follower_ic]]
    set pair [gm_id $slope $ut [dict get $assumptions pair_ic]]
    set ratio [dict get $assumptions mirror_ratio]
    set ota_gm [dict get $assumptions ota_gm]
    set tail [expr {2.0 * ($ota_gm / $ratio) / $pair}]
    set ota [expr {$tail * (1 + $ratio)}]

    set lines {}
    foreach name {vref vcm} {
        set gm [dict get $budget $name gm_droop]
        lappend lines [list "[string toupper $name] follower N2" $gm $follower [expr {$gm / $follower}]]
    }
    foreach name {vref vcm} {
        lappend lines [list "[string toupper $name] replica N1" "" "" [dict get $assumptions replica]]
    }
    foreach name {vref vcm} {
        lappend lines [list "[string toupper $name] OTA, M = $ratio" $ota_gm $pair $ota]
    }
    lappend lines [list "bias branch" "" "" [dict get $assumptions bias]]

    set total 0.0
    foreach line $lines { set total [expr {$total + [lindex $line 3]}] }
    set rule $total
    foreach name {vref vcm} {
        set rule [expr {$rule - [dict get $budget $name gm_droop] / $follower \
                            + [dict get $budget $name gm] / $follower}]
    }
    return [dict create corner ss temperature $hot ut $ut lines $lines total $total \
                limit $limit rule $rule]
}

# ---------------------------------------------------------------- printing

proc ::didas::budget::si {value unit} {
    if {$value == 0} { return "0 $unit" }
    foreach {prefix factor} {G 1e9 M 1e6 k 1e3 "" 1.0 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} {
        if {abs($value) >= $factor * 0.9995} {
            return "[format %.3g [expr {$value / $factor}]] $prefix$unit"
        }
    }
    return "[format %.3g [expr {$value / 1e-15}]] f$unit"
}

proc ::didas::budget::settling_text {budget source} {
    set lines {}
    lappend lines "Budget from $source"
    lappend lines [format "%d bits, settling window %s, reference %s, LSB %s, eps 2^-%d" \
        [dict get $budget resolution] [si [dict get $budget window] s] \
        [si [dict get $budget reference] V] [si [dict get $budget lsb] V] \
        [expr {[dict get $budget resolution] + 1}]]
    lappend lines ""
    set rows {
        {"output level"                       level               V}
        {"load capacitance"                   load                F}
        {"largest step"                       step                V}
        {"worst load charge"                  charge              C}
        {"droop on the decoupling"            droop               V}
        {"slew current, 10 % of the window"   slew                A}
        {"unity-gain frequency, f_ug rule"    fug                 Hz}
        {"output gm, f_ug rule"               gm                  S}
        {"f_ug from the droop"                fug_droop           Hz}
        {"output gm from the droop"           gm_droop            S}
        {"decoupling for half-LSB droop"      half_lsb_decoupling F}
    }
    lappend lines [format "%-36s %12s %12s" Quantity VREF_OUT VCM]
    foreach row $rows {
        lassign $row label key unit
        if {![dict exists $budget vref $key]} { continue }
        lappend lines [format "%-36s %12s %12s" $label \
            [si [dict get $budget vref $key] $unit] [si [dict get $budget vcm $key] $unit]]
    }
    if {[dict get $budget decoupling] ne ""} {
        lappend lines "" "Decoupling on each output: [si [dict get $budget decoupling] F]"
    }
    return [join $lines \n]
}

proc ::didas::budget::current_text {current} {
    set lines [list [format "Current budget at %s, %s C (UT %s, EKV gm/ID)" \
        [dict get $current corner] [format %g [dict get $current temperature]] \
        [si [dict get $current ut] V]]]
    lappend lines [format "%-36s %10s %10s %10s" Line gm gm/ID current]
    foreach line [dict get $current lines] {
        lassign $line label gm gmid amount
        set gm   [expr {$gm eq "" ? "" : [si $gm S]}]
        set gmid [expr {$gmid eq "" ? "" : "[format %.3g $gmid] /V"}]
        lappend lines [format "%-36s %10s %10s %10s" $label $gm $gmid [si $amount A]]
    }
    set total [dict get $current total]
    set limit [dict get $current limit]
    set verdict [expr {$total <= $limit ? "[si [expr {$limit - $total}] A] left" \
                                          : "over by [si [expr {$total - $limit}] A]"}]
    lappend lines [format "%-36s %10s %10s %10s" total "" "" [si $total A]]
    lappend lines "against the supply_current limit of [si $limit A]: $verdict"
    set rule [dict get $current rule]
    set verdict [expr {$rule <= $limit ? "[si [expr {$limit - $rule}] A] left" \
                                         : "over by [si [expr {$rule - $limit}] A]"}]
    lappend lines "with both followers at the f_ug rule: [si $rule A], $verdict"
    return [join $lines \n]
}

proc ::didas::budget::report {budget source} {
    if {[dict exists $budget without_current]} {
        return "[settling_text $budget $source]\n\nThe current budget is not made, because [dict get $budget without_current]."
    }
    return "[settling_text $budget $source]\n\n[current_text [dict get $budget current]]"
}
