* dc: offsets and supply current of the top cell
* =============================================================================
* dc.sp  Output offsets and supply current of the top cell
* =============================================================================

.include xschem/dual_refbuf.spice
.param vdd=3.3
.param ibias=1u

* supplies and inputs
VDD      VDD      0  {vdd}
VREFIN   VREF_IN  0  1.0
IBIAS    VDD      IBIAS  {ibias}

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
let vref_offset_mv = (v(vref_out) - v(vref_in)) * 1e3
let vcm_error_mv   = (v(vcm) - v(vref_out) / 2) * 1e3
let idd_ua         = -i(vdd) * 1e6
echo "vref_offset_mv = $&vref_offset_mv"
echo "vcm_error_mv = $&vcm_error_mv"
echo "idd_ua = $&idd_ua"
.endc
.end
