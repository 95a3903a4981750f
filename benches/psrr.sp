* psrr: supply rejection of both outputs
* =============================================================================
* psrr.sp  Supply rejection of VREF_OUT and VCM at DC and 200 kHz
* =============================================================================
* The ripple is on VDD alone.  The bias current is an ideal source from VDD,
* so it and the reference input hold still.

.include xschem/refbuf_stage_vref.spice
.include xschem/refbuf_stage_vcm.spice
.include xschem/refbuf_divider.spice
.include xschem/refbuf_bias.spice
.include xschem/dual_refbuf_core.spice
.param vdd=3.3

* supplies and inputs
VDD      VDD      0  DC {vdd} AC 1
VREFIN   VREF_IN  0  1.0
IBIAS    VDD      IBIAS  1u

* core and decoupling
XCORE    VDD 0 IBIAS VREF_IN VREF_OUT VCM dual_refbuf_core
CVREF    VREF_OUT 0 100p
CVCM     VCM      0 100p

* The operating point starts from the levels of the outputs, the divider
* mid-point and both V1 nodes.  Newton iteration from these alone does not
* converge at the corners, so ngspice goes on to gmin stepping, which they
* steer towards the intended state.  Steps of more than 10 V are damped
* because an undamped step of gmin stepping can throw a divider segment
* kilovolts out, where the body of the kit's res_xhigh_po falls through zero
* resistance, and the next step overflows into an ngspice error.  Even so an
* odd mismatch sample can end on a state with a stage off; the control block
* then takes the state that a power-up from zero reaches.
.nodeset v(vref_out)=1.0 v(vcm)=0.5 v(xcore.mid)=0.5 v(xcore.v1_vref)=1.0 v(xcore.v1_vcm)=0.5
.options nodedamping=1

.control
set num_threads=1
op
if abs(v(vref_out) - 1.0) > 0.05 | abs(v(vcm) - 0.5) > 0.05
  optran 0 0 0 1u 1m 0
  op
end

* output over ripple at 1 Hz, taken as DC
ac lin 1 1 1
let vref_dc_db = db(mag(v(vref_out) / v(vdd)))
let vcm_dc_db  = db(mag(v(vcm) / v(vdd)))
echo "vref_dc_db = $&vref_dc_db"
echo "vcm_dc_db = $&vcm_dc_db"

ac lin 1 200k 200k
let vref_200k_db = db(mag(v(vref_out) / v(vdd)))
let vcm_200k_db  = db(mag(v(vcm) / v(vdd)))
echo "vref_200k_db = $&vref_200k_db"
echo "vcm_200k_db = $&vcm_200k_db"
.endc
.end
