* decap: decoupling capacitance that the top cell adds on each output
* =============================================================================
* decap.sp  Decoupling capacitance of the top cell over its core
* =============================================================================
* The top cell and its core stand side by side under the same bias, and an
* AC current drives the same output of both.  The imaginary part of the
* difference of their output admittances, over 2 pi f, leaves the
* capacitance that the top cell adds to the core: the arrays and the wiring
* to them.  The core's own output capacitance and N2's Cgs fall out.
*
* The figures are taken at 10 MHz, where the arrays' 6.7 mS are more than
* fifteen times the admittance of a buffer's own output.  Lower down, the
* small differences between the two cells' extracted loops move the figure
* by up to 0.003 pF between 30 kHz and 1 MHz at tt; from 3 MHz to 1 GHz it
* holds within 1 fF.

.include xschem/dual_refbuf.spice
.param vdd=3.3
.param ibias=1u

* supplies and inputs
VDD      VDD         0  {vdd}
VREFIN   VREF_IN     0  1.0
IBTOP    VDD         IBIAS_TOP   {ibias}
IBCORE   VDD         IBIAS_CORE  {ibias}

* top cell and core
XTOP     VDD 0 IBIAS_TOP  VREF_IN VREF_OUT      VCM      dual_refbuf
XCORE    VDD 0 IBIAS_CORE VREF_IN CORE_VREF_OUT CORE_VCM dual_refbuf_core

* AC currents into the outputs
IVTOP    0  VREF_OUT       DC 0 AC 1
IVCORE   0  CORE_VREF_OUT  DC 0 AC 1
ICTOP    0  VCM            DC 0 AC 0
ICCORE   0  CORE_VCM       DC 0 AC 0

* The operating point starts from the levels of the outputs, the divider
* mid-point and both V1 nodes of each cell, with the damping and the
* power-up fallback of the sign-off benches.
.nodeset v(vref_out)=1.0 v(vcm)=0.5 v(xtop.xcore.mid)=0.5 v(xtop.xcore.v1_vref)=1.0 v(xtop.xcore.v1_vcm)=0.5
.nodeset v(core_vref_out)=1.0 v(core_vcm)=0.5 v(xcore.mid)=0.5 v(xcore.v1_vref)=1.0 v(xcore.v1_vcm)=0.5
.options nodedamping=1

.control
set num_threads=1
op
if abs(v(vref_out) - 1.0) > 0.05 | abs(v(vcm) - 0.5) > 0.05 | abs(v(core_vref_out) - 1.0) > 0.05 | abs(v(core_vcm) - 0.5) > 0.05
  optran 0 0 0 1u 1m 0
  op
end

* VREF_OUT
ac lin 1 10meg 10meg
let vref_decoupling_pf = imag(1 / v(vref_out) - 1 / v(core_vref_out)) / (2 * pi * real(frequency)) * 1e12
echo "vref_decoupling_pf = $&vref_decoupling_pf"

* VCM
alter @ivtop[acmag]  = 0
alter @ivcore[acmag] = 0
alter @ictop[acmag]  = 1
alter @iccore[acmag] = 1
ac lin 1 10meg 10meg
let vcm_decoupling_pf = imag(1 / v(vcm) - 1 / v(core_vcm)) / (2 * pi * real(frequency)) * 1e12
echo "vcm_decoupling_pf = $&vcm_decoupling_pf"
.endc
.end
