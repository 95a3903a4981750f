* standin_core: ideal stand-in core, with closed-form figures
* =============================================================================
* standin_core.sp  Ideal stand-in core for the bench tests
* =============================================================================
* V1 is the input through two bump sections, G is 1000 (VREF) or 3162.28
* (VCM) times the loop error, and OUT is V1 plus an offset plus a share of
* VDD, through a noisy output resistor.  Every other resistor is noiseless.
* A bump section is 1 kohm in series, with R3 + L + C across it, into
* 1 kohm to ground, then a gain of 2; the branch resonates at f0 with
* sqrt(L/C) = 1 kohm.  tests/benches.test holds the same values.
*
*                 bump 1              bump 2              offset    VDD share  output R
*   VREF stage    10 kHz, R3 333.333  10 MHz, R3 2000     +0.5 mV   1e-3       20 kohm
*   VCM stage     10 kHz, R3 2000     10 MHz, R3 333.333  -0.25 mV  2e-3       40 kohm
*
* The core feeds the VCM stage from a noiseless divider of two equal
* resistors from V1 of the VREF stage, with a bypass capacitor, and has no
* matching load.

.subckt refbuf_stage_vref VDD VSS IBIAS IN OUT V1
RBIAS    IBIAS  VSS    1k        noisy=0
RSUPPLY  VDD    VSS    330k      noisy=0
E1       A1     VSS    IN VSS    1
RS1      A1     B1     1k        noisy=0
RB1      A1     M1     333.333   noisy=0
LB1      M1     N1     15.9155m
CB1      N1     B1     15.9155n
RG1      B1     VSS    1k        noisy=0
E2       A2     VSS    B1 VSS    2
RS2      A2     B2     1k        noisy=0
RB2      A2     M2     2000      noisy=0
LB2      M2     N2     15.9155u
CB2      N2     B2     15.9155p
RG2      B2     VSS    1k        noisy=0
EV1      V1     VSS    B2 VSS    2
EG       G      VSS    IN V1     1000
EOUT     P1     VSS    V1 VSS    1
VOFF     P2     P1     0.5m
ESUPPLY  P3     P2     VDD VSS   1m
ROUT     P3     OUT    20k
.ends refbuf_stage_vref

.subckt refbuf_stage_vcm VDD VSS IBIAS IN OUT V1
RBIAS    IBIAS  VSS    1k        noisy=0
RSUPPLY  VDD    VSS    330k      noisy=0
E1       A1     VSS    IN VSS    1
RS1      A1     B1     1k        noisy=0
RB1      A1     M1     2000      noisy=0
LB1      M1     N1     15.9155m
CB1      N1     B1     15.9155n
RG1      B1     VSS    1k        noisy=0
E2       A2     VSS    B1 VSS    2
RS2      A2     B2     1k        noisy=0
RB2      A2     M2     333.333   noisy=0
LB2      M2     N2     15.9155u
CB2      N2     B2     15.9155p
RG2      B2     VSS    1k        noisy=0
EV1      V1     VSS    B2 VSS    2
EG       G      VSS    IN V1     3162.28
EOUT     P1     VSS    V1 VSS    1
VOFF     P2     P1     -0.25m
ESUPPLY  P3     P2     VDD VSS   2m
ROUT     P3     OUT    40k
.ends refbuf_stage_vcm

.subckt dual_refbuf_core VDD VSS IBIAS VREF_IN VREF_OUT VCM
XVREF    VDD VSS IBIAS VREF_IN VREF_OUT V1_VREF refbuf_stage_vref
XVCM     VDD VSS IBIAS MID     VCM      V1_VCM  refbuf_stage_vcm
RUPPER   V1_VREF  MID    12.5meg   noisy=0
RLOWER   MID      VSS    12.5meg   noisy=0
CBYPASS  MID      VSS    3.6p
.ends dual_refbuf_core
