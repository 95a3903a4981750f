* psrr: supply rejection of both outputs of the top cell
* =============================================================================
* psrr.sp  Supply rejection of the top cell at DC and 200 kHz
* =============================================================================
* The ripple is on VDD alone, and each output is decoupled by its own MIM
* array alone.  The bias current of the top cell comes from a
* pfet_g5v0d10v5 mirror on the same VDD, as a bias block would deliver it,
* because the ripple on that current reaches both outputs.  A second top
* cell on an ideal source of the same IBIAS gives the same figures without
* that path.

.include xschem/dual_refbuf.spice
.param vdd=3.3
.param ibias=1u

* supplies and inputs
VDD      VDD      0  DC {vdd} AC 1
VREFIN   VREF_IN  0  1.0
ISINK    PGATE    0  {ibias}
IIDEAL   VDD      IBIAS_IDEAL  {ibias}

* bias mirror on VDD, its length inside one bin of the kit's models and
* long enough that it delivers within the IBIAS range at every corner
XMDIODE  PGATE PGATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=3 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0
XMOUT    MIRROR PGATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=3 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0
VBIAS    MIRROR   IBIAS  0

* top cells
XTOP     VDD 0 IBIAS VREF_IN VREF_OUT VCM dual_refbuf
XIDEAL   VDD 0 IBIAS_IDEAL VREF_IN VREF_IDEAL VCM_IDEAL dual_refbuf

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
.nodeset v(vref_ideal)=1.0 v(vcm_ideal)=0.5 v(xideal.xcore.mid)=0.5 v(xideal.xcore.v1_vref)=1.0 v(xideal.xcore.v1_vcm)=0.5
.options nodedamping=1

.control
set num_threads=1
op
if abs(v(vref_out) - 1.0) > 0.05 | abs(v(vcm) - 0.5) > 0.05 | abs(v(vref_ideal) - 1.0) > 0.05 | abs(v(vcm_ideal) - 0.5) > 0.05
  optran 0 0 0 1u 1m 0
  op
end

let bias_ua = i(vbias) * 1e6
echo "bias_ua = $&bias_ua"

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

* the same on the ideal bias current
let vref_200k_ideal_db = db(mag(v(vref_ideal) / v(vdd)))
let vcm_200k_ideal_db  = db(mag(v(vcm_ideal) / v(vdd)))
echo "vref_200k_ideal_db = $&vref_200k_ideal_db"
echo "vcm_200k_ideal_db = $&vcm_200k_ideal_db"
.endc
.end
