# =============================================================================
# sizing_unbalanced.tcl  Sizing text with an unclosed brace
# =============================================================================

kit    sky130
stages {
    refbuf_stage_vref {
        input 1.0
