* own_subckt_mult: multipliers on instances of own stages
* =============================================================================
* own_subckt_mult.sp  Multipliers on instances of own stages
* =============================================================================

XSTAGE_M    VDD 0 IB IN OUT refbuf_stage_vref m=2
XSTAGE_MULT VDD 0 IB IN OUT
+ refbuf_stage_vcm mult=2
XSTAGE      VDD 0 IB IN OUT refbuf_stage_vcm
XKIT        OUT IN 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 m=2
.end
