* divider_offset: VREF_OUT - VREF_IN and the divider ratio of the core
* =============================================================================
* divider_offset.sp  Extracted core at one corner, template of tests/divider.test
* =============================================================================
* The corner is assembled from the kit's continuous files, as the sections of
* sky130.lib.spice do, with the resistor and capacitor corner of its own.

.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include @COMBINED@/continuous/parameters_fet_@PROCESS@.spice
.include @COMBINED@/continuous/parameters_res_@RES@.spice
.include @COMBINED@/continuous/parameters_cap_@CAP@.spice
.include @COMBINED@/continuous/models_global.spice
.include @COMBINED@/continuous/models_fet.spice
.include @COMBINED@/continuous/models_bjt.spice
.include @COMBINED@/continuous/models_diodes.spice
.include @COMBINED@/continuous/models_resistors.spice
.include @COMBINED@/continuous/models_capacitors.spice
.include @COMBINED@/corners/@PROCESS@.spice
.include @COMBINED@/corners/@PROCESS@/specialized_cells.spice
.include @COMBINED@/rescap/@RESCAP@.spice
.include @COMBINED@/rescap/@RESCAP@__lin.spice
.include @NETLIST@
.option temp=@TEMP@

VDD    VDD      0  @VDD@
VIN    VREF_IN  0  1.0
IB     VDD      IBIAS  1u
X1     VDD 0 IBIAS VREF_IN VREF_OUT VCM dual_refbuf_core
CVCM   VCM      0  100p
@MID@

.control
set num_threads=1

* The operating point comes from a pseudo-transient of 1 ms, which leaves
* the offsets within about 0.01 mV of a longer one.  Newton, gmin and
* source stepping can drive the divider's voltage-dependent resistors out
* of range, which ngspice reports as an error, or end on a state with a
* stage off.
optran 0 0 0 1u 1m 0
op
let vref_offset_mv = (v(vref_out) - v(vref_in)) * 1e3
let vcm_error_mv = (v(vcm) - v(vref_out) / 2) * 1e3
let ratio = v(x1.mid) / v(x1.v1_vref)
echo "vref_offset_mv = $&vref_offset_mv"
echo "vcm_error_mv = $&vcm_error_mv"
echo "ratio = $&ratio"
.endc
.end
