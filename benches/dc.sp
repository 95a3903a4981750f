* dc: offsets and supply current of both stages
* =============================================================================
* dc.sp  Output offsets and supply current at the operating point
* =============================================================================

.include xschem/refbuf_stage_vref.spice
.include xschem/refbuf_stage_vcm.spice
.param vdd=3.3

* supplies and inputs
VDD      VDD      0  {vdd}
VREFIN   VREF_IN  0  1.0
IBVREF   VDD      IB_VREF  1u
IBVCM    VDD      IB_VCM   1u

* VCM input at half of V1, as the divider will give
EVCMIN   VCM_IN   0  XVREF.V1 0 0.5

* stages
XVREF    VDD 0 IB_VREF VREF_IN VREF_OUT refbuf_stage_vref
XVCM     VDD 0 IB_VCM  VCM_IN  VCM_OUT  refbuf_stage_vcm

.control
set num_threads=1
op
let vref_offset_mv = (v(vref_out) - v(vref_in)) * 1e3
let vcm_error_mv   = (v(vcm_out) - v(vref_out) / 2) * 1e3
let idd_ua         = -i(vdd) * 1e6
echo "vref_offset_mv = $&vref_offset_mv"
echo "vcm_error_mv = $&vcm_error_mv"
echo "idd_ua = $&idd_ua"
.endc
.end
