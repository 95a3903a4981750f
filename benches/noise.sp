* noise: output noise of both outputs of the top cell
* =============================================================================
* noise.sp  Output noise of the top cell from 1 Hz to 200 kHz
* =============================================================================
* Each output is decoupled by its own MIM array alone.  The reference input
* and the bias current are ideal and add no noise.  VCM carries the
* divider's noise and the VREF loop's, through the divider.
* benches/noise.tcl runs this deck on the netlist with a thermal noise source
* across each res_xhigh_po body, which the kit's model leaves without noise,
* and in place of the includes and the supply below puts the corner's.

.include xschem/dual_refbuf.spice
.param vdd=3.3
.param ibias=1u

* supplies and inputs
VDD      VDD      0  {vdd}
VREFIN   VREF_IN  0  DC 1.0 AC 1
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

noise v(vref_out) VREFIN dec 20 1 200k
let vref_uvrms = onoise_total * 1e6
echo "vref_uvrms = $&vref_uvrms"

noise v(vcm) VREFIN dec 20 1 200k
let vcm_uvrms = onoise_total * 1e6
echo "vcm_uvrms = $&vcm_uvrms"
.endc
.end
