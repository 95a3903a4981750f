* noise_extracted: res_xhigh_po lines in the style of Magic's extraction
* =============================================================================
* noise_extracted.spice  Extracted-style bodies, input of tests/noise.test
* =============================================================================

.subckt noise_extracted VDD VSS IN OUT
X0 net_222_05_290_98 net_221_22_269_58 VSS sky130_fd_pr__res_xhigh_po_0p35 l=19.4
X1 xvcm_tail IN OUT xvcm_tail sky130_fd_pr__pfet_g5v0d10v5 ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=9
X2 net_243_885_473_31 mid VSS sky130_fd_pr__res_xhigh_po_0p69 l=143.75
X3 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=143.75
X4 mid net_221_22_269_58 VSS sky130_fd_pr__res_xhigh_po_0p69
+ l=143.75
C0 OUT VSS 1.52f
.ends noise_extracted
