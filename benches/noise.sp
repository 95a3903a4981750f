* noise: output noise of both stages
* =============================================================================
* noise.sp  Output noise of VREF_OUT and VCM from 1 Hz to 200 kHz
* =============================================================================
* The reference input and the bias currents are ideal and add no noise.  The
* VCM input takes half of V1, so VCM carries half of the VREF loop's noise.

.include xschem/refbuf_stage_vref.spice
.include xschem/refbuf_stage_vcm.spice
.param vdd=3.3

* supplies and inputs
VDD      VDD      0  {vdd}
VREFIN   VREF_IN  0  DC 1.0 AC 1
IBVREF   VDD      IB_VREF  1u
IBVCM    VDD      IB_VCM   1u

* VCM input at half of V1, as the divider will give
EVCMIN   VCM_IN   0  XVREF.V1 0 0.5

* stages and decoupling
XVREF    VDD 0 IB_VREF VREF_IN VREF_OUT refbuf_stage_vref
XVCM     VDD 0 IB_VCM  VCM_IN  VCM_OUT  refbuf_stage_vcm
CVREF    VREF_OUT 0 100p
CVCM     VCM_OUT  0 100p

.control
set num_threads=1
op

noise v(vref_out) VREFIN dec 20 1 200k
let vref_uvrms = onoise_total * 1e6
echo "vref_uvrms = $&vref_uvrms"

noise v(vcm_out) VREFIN dec 20 1 200k
let vcm_uvrms = onoise_total * 1e6
echo "vcm_uvrms = $&vcm_uvrms"
.endc
.end
