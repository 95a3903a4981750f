* divider_current: divider current against N1's in the schematic core
* =============================================================================
* divider_current.sp  Schematic core at one corner, template of tests/divider.test
* =============================================================================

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

VDD    VDD      0  @VDD@
VIN    VREF_IN  0  1.0
IB     VDD      IBIAS  1u
X1     VDD 0 IBIAS VREF_IN VREF_OUT VCM dual_refbuf_core

* one divider segment alone
VSEG   SEGMENT  0  1.0
XSEG   SEGMENT 0 0 sky130_fd_pr__res_xhigh_po_0p69 L=@LENGTH@ mult=1 m=1

.control
set num_threads=1

* The operating point comes from a pseudo-transient of 1 ms, which leaves
* the offsets within about 0.01 mV of a longer one.  Newton, gmin and
* source stepping can drive the divider's voltage-dependent resistors out
* of range, which ngspice reports as an error, or end on a state with a
* stage off.
optran 0 0 0 1u 1m 0
op
let n1_ua = (@N1@) * 1e6
let segment_kohm = 1.0 / -i(vseg) / 1e3
let v1 = v(x1.v1_vref)
echo "n1_ua = $&n1_ua"
echo "segment_kohm = $&segment_kohm"
echo "v1 = $&v1"
.endc
.end
