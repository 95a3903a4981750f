v {xschem version=3.4.5 file_version=1.2
* =============================================================================
* own_subckt_mult.sch  Multiplier on an instance of an own stage
* =============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {refbuf_stage_vref.sym} 0 0 0 0 {name=x1 m=2}
C {refbuf_stage_vcm.sym} 0 200 0 0 {name=x2}
