* =============================================================================
* dual_refbuf.spice  Stand-in top cell that latches from zero
* =============================================================================
* MID holds a latch with stable points near 0 V and near 0.5 V.  From the
* .nodeset values the operating point takes the upper one, VREF_OUT at
* VREF_IN and VCM at 0.5 V.  From zero MID stays near 0 V, VREF_OUT ends
* 0.5 V high and VCM at 20 mV.

.subckt dual_refbuf VDD VSS IBIAS VREF_IN VREF_OUT VCM
XCORE    VDD VSS IBIAS VREF_IN VREF_OUT VCM latched_core
.ends dual_refbuf

.subckt latched_core VDD VSS IBIAS VREF_IN VREF_OUT VCM
RBIAS    IBIAS    VSS  100k
RSUPPLY  VDD      VSS  100k

* latch, its fixed points at 22.7 uV, 0.25 V and 0.4999773 V
BMID     VSS      MID  I = (0.25 + 0.25 * tanh(20 * (V(MID) - 0.25)) - V(MID)) / 1meg
CMID     MID      VSS  10p

* outputs
BV1VREF  V1_VREF  VSS  V = V(VREF_IN) + 0.5 - V(MID)
BV1VCM   V1_VCM   VSS  V = 0.02 + 0.96 * V(MID)
RVREF    V1_VREF  VREF_OUT  1k
RVCM     V1_VCM   VCM       1k
CVREF    VREF_OUT VSS  1n
CVCM     VCM      VSS  1n
.ends latched_core
