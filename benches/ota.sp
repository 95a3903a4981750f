* ota: closed-loop OTA gain and loop peaking of both stages
* =============================================================================
* ota.sp  Closed-loop OTA gain and V1 peaking of the VREF and VCM stages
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

* gain seen by each OTA inside its own loop
ac lin 1 1 1
let vref_gain = mag(v(xvref.g) / (v(vref_in) - v(xvref.v1)))
let vcm_gain  = mag(v(xvcm.g) / (v(vcm_in) - v(xvcm.v1)))
let vref_gain_db = db(vref_gain)
let vcm_gain_db  = db(vcm_gain)
echo "vref_gain_db = $&vref_gain_db"
echo "vcm_gain_db = $&vcm_gain_db"

* peaking of V1 over the input, against its value at 1 Hz
ac dec 40 1 1g
let vref_response = db(mag(v(xvref.v1) / v(vref_in)))
let vcm_response  = db(mag(v(xvcm.v1) / v(vcm_in)))
let vref_peak_db  = vecmax(vref_response) - vref_response[0]
let vcm_peak_db   = vecmax(vcm_response) - vcm_response[0]
echo "vref_peak_db = $&vref_peak_db"
echo "vcm_peak_db = $&vcm_peak_db"
.endc
.end
