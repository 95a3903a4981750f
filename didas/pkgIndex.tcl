# =============================================================================
# pkgIndex.tcl  Package index of Didas
# =============================================================================

package ifneeded didas 0.1 [list apply {{dir} {
    foreach file {output.tcl stage.tcl core.tcl sizing.tcl schematic.tcl measure.tcl pool.tcl bench.tcl size.tcl headroom.tcl settle.tcl datasheet.tcl limits.tcl budget.tcl resistor.tcl tables.tcl pelgrom.tcl prove.tcl decoupling.tcl} {
        source [file join $dir $file]
    }
    package provide didas 0.1
}} $dir]
