* noise_no_body: a netlist without res_xhigh_po
* =============================================================================
* noise_no_body.spice  Netlist without a body, input of tests/noise.test
* =============================================================================

.subckt noise_no_body VDD VSS IN OUT
X1 xvcm_tail IN OUT xvcm_tail sky130_fd_pr__pfet_g5v0d10v5 ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=9
R1 OUT VSS 10k
C0 OUT VSS 1.52f
.ends noise_no_body
