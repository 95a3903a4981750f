* fingers_offset: VREF_OUT - VREF_IN of the VREF stage at one corner
* =============================================================================
* fingers_offset.sp  DC offset of the VREF stage, template of tests/fingers.test
* =============================================================================

.lib @MODELS@ @PROCESS@
.include @NETLIST@
.option temp=@TEMP@

VDD   VDD    0  @VDD@
VIN   IN     0  1.0
IB    VDD    IBIAS  1u
X1    VDD 0 IBIAS IN OUT V1 refbuf_stage_vref

.control
set num_threads=1
op
let vref_offset_mv = 1000 * (v(out) - v(in))
echo "vref_offset_mv = $&vref_offset_mv"
.endc
.end
