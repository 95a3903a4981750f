* startup: power-up of the top cell from zero
* =============================================================================
* startup.sp  Output levels after a power-up from zero
* =============================================================================

.include xschem/dual_refbuf.spice
.param vdd=3.3
.param ibias=1u

* A reltol of 1e-5 keeps Newton's tolerance near 10 uV on the outputs, far
* inside the 0.49 mV that the rows allow.
.options method=gear reltol=1e-5

* supplies and inputs
* VDD holds the full supply in the operating point and ramps from 0 V in
* 20 us in the transient, since ngspice's op takes the DC value of a source
* and a transient with uic takes its PWL.  VREF_IN and the bias current are
* on from the start.
VDD      VDD      0  DC {vdd} PWL(0 0 20u {vdd})
VREFIN   VREF_IN  0  1.0
IBIAS    VDD      IBIAS  {ibias}

* top cell
XTOP     VDD 0 IBIAS VREF_IN VREF_OUT VCM dual_refbuf

* The operating point starts from the levels of the outputs, the divider
* mid-point and both V1 nodes, with the node damping of the other benches.
* A transient with uic starts each node named by .nodeset at that value, so
* the same nodes get an .ic of 0 V, which the operating point ignores.
.nodeset v(vref_out)=1.0 v(vcm)=0.5 v(xtop.xcore.mid)=0.5 v(xtop.xcore.v1_vref)=1.0 v(xtop.xcore.v1_vcm)=0.5
.ic      v(vref_out)=0   v(vcm)=0   v(xtop.xcore.mid)=0   v(xtop.xcore.v1_vref)=0   v(xtop.xcore.v1_vcm)=0
.options nodedamping=1

.control
set num_threads=1

* The levels come from the operating point alone.  One off the intended
* state prints no figure, so that sign-off fails the run; a power-up
* fallback as in the other benches would take the state under test.
op
let vref_level = v(vref_out)
let vcm_level  = v(vcm)
set levels = $curplot
if abs(vref_level - 1.0) gt 0.05 | abs(vcm_level - 0.5) gt 0.05
  echo "startup: the operating point is not at the intended state, VREF_OUT $&vref_level V, VCM $&vcm_level V"
else
  echo "vref_level_v = $&vref_level"
  echo "vcm_level_v = $&vcm_level"

* power-up, read at its last point, 2.02 ms
  tran 1u 2.02m 0 1u uic
  let last            = length(time) - 1
  let vref_error      = abs(v(vref_out) - {$levels}.vref_level)
  let vcm_error       = abs(v(vcm) - {$levels}.vcm_level)
  let vref_startup_mv = vref_error[last] * 1e3
  let vcm_startup_mv  = vcm_error[last] * 1e3
  echo "vref_startup_mv = $&vref_startup_mv"
  echo "vcm_startup_mv = $&vcm_startup_mv"

* The start-up time runs from the start of the ramp to the last entry into
* 0.49 mV of the level, between the last sample outside and the next one.
  let index = vector(length(time))
  if vref_error[last] le 0.49m
    let n  = vecmax((vref_error gt 0.49m) * index)
    let vref_startup_us = (time[n] + (time[n + 1] - time[n]) * (vref_error[n] - 0.49m) / (vref_error[n] - vref_error[n + 1])) * 1e6
    echo "vref_startup_us = $&vref_startup_us"
  else
    echo "startup: VREF_OUT ends more than 0.49 mV from its level"
  end
  if vcm_error[last] le 0.49m
    let n  = vecmax((vcm_error gt 0.49m) * index)
    let vcm_startup_us = (time[n] + (time[n + 1] - time[n]) * (vcm_error[n] - 0.49m) / (vcm_error[n] - vcm_error[n + 1])) * 1e6
    echo "vcm_startup_us = $&vcm_startup_us"
  else
    echo "startup: VCM ends more than 0.49 mV from its level"
  end
end
.endc
.end
