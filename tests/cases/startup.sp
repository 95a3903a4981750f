* startup: the schematic core powered up from zero
* =============================================================================
* startup.sp  Power-up of the schematic core, template of tests/startup.test
* =============================================================================
* VDD and VREF_IN ramp from 0 V in 20 us with every node at 0 V; the bias
* current is on from the start.  The outputs are read 0.5 ms and 1 ms later.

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
.include @XSCHEM@/refbuf_stage_vref.spice
.include @XSCHEM@/refbuf_stage_vcm.spice
.include @XSCHEM@/refbuf_divider.spice
.include @XSCHEM@/refbuf_bias.spice
.include @XSCHEM@/dual_refbuf_core.spice
.option temp=@TEMP@
.options method=gear

VDD    VDD      0  PWL(0 0 20u @VDD@)
VIN    VREF_IN  0  PWL(0 0 20u 1.0)
IB     VDD      IBIAS  1u
X1     VDD 0 IBIAS VREF_IN VREF_OUT VCM dual_refbuf_core
CVREF  VREF_OUT 0  100p
CVCM   VCM      0  100p

.control
set num_threads=1
tran 0.5u 1m 0 1u uic
let vref_error = (v(vref_out) - v(vref_in)) * 1e3
let vcm_error  = (v(vcm) - v(vref_out) / 2) * 1e3
meas tran vref_half_mv find vref_error at=0.5m
meas tran vcm_half_mv  find vcm_error  at=0.5m
meas tran vref_end_mv  find vref_error at=0.999m
meas tran vcm_end_mv   find vcm_error  at=0.999m
.endc
.end
