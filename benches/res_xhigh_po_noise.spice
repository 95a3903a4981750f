* =============================================================================
* res_xhigh_po_noise.spice  Thermal noise of one res_xhigh_po body
* =============================================================================
* The kit writes the body of res_xhigh_po as a resistance that depends on its
* own voltage, which ngspice simulates without thermal noise.  Put this
* subcircuit across r0 and r1 of each body, with the body's w and l: the
* short-circuit noise current of RTHERMAL, 4kT/R at the circuit's
* temperature, flows in VSENSE and FBODY copies it across the body.  No DC
* or AC signal current flows in RTHERMAL, so the circuit's operating point
* and gains do not change.
*
* R is the nominal body value of the kit's card at the corner's sheet
* resistance.  The voltage coefficient is left out, as the divider and filter
* segments carry well under 0.1 V.  So is the card's temperature coefficient,
* because ngspice drops it from the body too, and the noise then belongs to
* the resistance that is simulated.

.subckt res_xhigh_po_noise r0 r1 w=1 l=1
.param leff   = {l-0.0592}
.param weff   = {w-0.056+2*sw_polycd}
.param rbody0 = {sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-0.0672*max(0.69-w,0))}

RTHERMAL  source  0   {rbody0}
VSENSE    source  0   0
FBODY     r0      r1  VSENSE  1
.ends res_xhigh_po_noise
