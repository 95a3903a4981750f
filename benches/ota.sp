* ota: closed-loop OTA gain and loop peaking of both stages in the top cell
* =============================================================================
* ota.sp  OTA gain and V1 peaking of both stages in the top cell
* =============================================================================
* Each output is decoupled by its own MIM array alone.
* The VCM stage's input is the divider mid-point.  Its loop is measured in a
* second pass with VREF_IN still and a small-signal current into MID, since
* the bypass filters what VREF_IN would give MID.

.include xschem/dual_refbuf.spice
.param vdd=3.3
.param ibias=1u

* supplies and inputs
VDD      VDD      0  {vdd}
VREFIN   VREF_IN  0  DC 1.0 AC 1
IBIAS    VDD      IBIAS  {ibias}
IMID     0        XTOP.XCORE.MID  DC 0 AC 0

* top cell
XTOP     VDD 0 IBIAS VREF_IN VREF_OUT VCM dual_refbuf

* The operating point starts from the levels of the outputs, the divider
* mid-point and both V1 nodes.  Newton iteration from these alone does not
* converge at the corners, so ngspice goes on to gmin stepping, which they
* steer towards the intended state.  Steps of more than 10 V are damped
* because an undamped step of gmin stepping can throw a divider segment
* kilovolts out, where the body of the kit's res_xhigh_po falls through zero
* resistance, and the next step overflows into an ngspice error.  Even so an
* odd mismatch sample can end on a state with a stage off; the control block
* then takes the state that a power-up from zero reaches.
.nodeset v(vref_out)=1.0 v(vcm)=0.5 v(xtop.xcore.mid)=0.5 v(xtop.xcore.v1_vref)=1.0 v(xtop.xcore.v1_vcm)=0.5
.options nodedamping=1

.control
set num_threads=1
op
if abs(v(vref_out) - 1.0) > 0.05 | abs(v(vcm) - 0.5) > 0.05
  optran 0 0 0 1u 1m 0
  op
end

* VREF loop: gain seen by its OTA and peaking of V1 over VREF_IN
ac lin 1 1 1
let vref_gain_db = db(mag(v(xtop.xcore.xvref.g) / (v(vref_in) - v(xtop.xcore.v1_vref))))
echo "vref_gain_db = $&vref_gain_db"
ac dec 40 1 1g
let vref_response = db(mag(v(xtop.xcore.v1_vref) / v(vref_in)))
let vref_peak_db  = vecmax(vref_response) - vref_response[0]
echo "vref_peak_db = $&vref_peak_db"

* VCM loop, driven at MID
alter @vrefin[acmag] = 0
alter @imid[acmag] = 1
ac lin 1 1 1
let vcm_gain_db = db(mag(v(xtop.xcore.xvcm.g) / (v(xtop.xcore.mid) - v(xtop.xcore.v1_vcm))))
echo "vcm_gain_db = $&vcm_gain_db"
ac dec 40 1 1g
let vcm_response = db(mag(v(xtop.xcore.v1_vcm) / v(xtop.xcore.mid)))
let vcm_peak_db  = vecmax(vcm_response) - vcm_response[0]
echo "vcm_peak_db = $&vcm_peak_db"
.endc
.end
