* psrr: supply rejection of both outputs
* =============================================================================
* psrr.sp  Supply rejection of VREF_OUT and VCM at DC and 200 kHz
* =============================================================================
* The ripple is on VDD alone.  The bias currents are ideal sources from VDD,
* so they and the reference input hold still.

.include xschem/refbuf_stage_vref.spice
.include xschem/refbuf_stage_vcm.spice
.param vdd=3.3

* supplies and inputs
VDD      VDD      0  DC {vdd} AC 1
VREFIN   VREF_IN  0  1.0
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

* output over ripple at 1 Hz, taken as DC
ac lin 1 1 1
let vref_dc_db = db(mag(v(vref_out) / v(vdd)))
let vcm_dc_db  = db(mag(v(vcm_out) / v(vdd)))
echo "vref_dc_db = $&vref_dc_db"
echo "vcm_dc_db = $&vcm_dc_db"

ac lin 1 200k 200k
let vref_200k_db = db(mag(v(vref_out) / v(vdd)))
let vcm_200k_db  = db(mag(v(vcm_out) / v(vdd)))
echo "vref_200k_db = $&vref_200k_db"
echo "vcm_200k_db = $&vcm_200k_db"
.endc
.end
