* ota: closed-loop OTA gain of both stages at 1 Hz
* =============================================================================
* ota.sp  Closed-loop OTA gain of the VREF and VCM stages
* =============================================================================

.include xschem/refbuf_stage_vref.spice
.include xschem/refbuf_stage_vcm.spice
.param vdd=3.3

* supplies and inputs
VDD      VDD      0  {vdd}
VREFIN   VREF_IN  0  DC 1.0 AC 1
VCMIN    VCM_IN   0  DC 0.5 AC 1
IBVREF   VDD      IB_VREF  1u
IBVCM    VDD      IB_VCM   1u

* stages and decoupling
XVREF    VDD 0 IB_VREF VREF_IN VREF_OUT refbuf_stage_vref
XVCM     VDD 0 IB_VCM  VCM_IN  VCM_OUT  refbuf_stage_vcm
CVREF    VREF_OUT 0 100p
CVCM     VCM_OUT  0 100p

.control
set num_threads=1
op
ac lin 1 1 1

* gain seen by each OTA inside its own loop
let vref_gain = mag(v(xvref.g) / (v(vref_in) - v(xvref.v1)))
let vcm_gain  = mag(v(xvcm.g) / (v(vcm_in) - v(xvcm.v1)))
let vref_gain_db = db(vref_gain)
let vcm_gain_db  = db(vcm_gain)
echo "vref_gain_db = $&vref_gain_db"
echo "vcm_gain_db = $&vcm_gain_db"
.endc
.end
