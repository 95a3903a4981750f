* noise_garbled: a res_xhigh_po line without its substrate node
* =============================================================================
* noise_garbled.spice  Body line without a node, input of tests/noise.test
* =============================================================================

.subckt noise_garbled VDD VSS IN OUT
X0 net_222_05_290_98 net_221_22_269_58 VSS sky130_fd_pr__res_xhigh_po_0p35 l=19.4
X2 net_243_885_473_31 mid sky130_fd_pr__res_xhigh_po_0p69 l=143.75
C0 OUT VSS 1.52f
.ends noise_garbled
