* =============================================================================
* dual_refbuf.spice  Stand-in top cell that settles from zero
* =============================================================================
* Each output follows VDD scaled to its level at the full supply, plus a
* shift, and a source that reads 0 V in the operating point and steps in
* the transient.  VREF_OUT settles through 20 kohm on 1 nF.  VCM follows at
* once and leaves its level by 1 mV from 300 us to 400 us.

.param vref_shift=0 vcm_shift=0 vref_step=0 vcm_step=0

.subckt dual_refbuf VDD VSS IBIAS VREF_IN VREF_OUT VCM
XCORE    VDD VSS IBIAS VREF_IN VREF_OUT VCM settling_core
.ends dual_refbuf

.subckt settling_core VDD VSS IBIAS VREF_IN VREF_OUT VCM
RBIAS    IBIAS    VSS  100k
RIN      VREF_IN  VSS  100k

* VREF_OUT
VVREF    STEP_VREF  VSS  DC 0 PWL(0 0 1u {vref_step})
BV1VREF  V1_VREF  STEP_VREF  V = V(VDD, VSS) * {(1 + vref_shift) / vdd}
RVREF    V1_VREF  VREF_OUT  20k
CVREF    VREF_OUT VSS  1n

* VCM
VVCM     STEP_VCM   VSS  DC 0 PWL(0 0 300u 0 301u 1m 400u 1m 401u {vcm_step})
BV1VCM   V1_VCM   STEP_VCM  V = V(VDD, VSS) * {(0.5 + vcm_shift) / vdd}
RVCM     V1_VCM   VCM  1
RUPPER   V1_VREF  MID  100k
RLOWER   MID      VSS  100k
.ends settling_core
