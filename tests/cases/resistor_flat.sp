* resistor_flat: resistance of one res_xhigh_po at one temperature
* =============================================================================
* resistor_flat.sp  res_xhigh_po at a temperature, template of tests/resistor.test
* =============================================================================

.lib @MODELS@ @CORNER@
.option temp=@TEMP@

V1    A      0  1.0
XR1   A 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=50 mult=1 m=1

.control
set num_threads=1
op
let resistance_kohm = 1.0 / -i(v1) / 1e3
echo "resistance_kohm = $&resistance_kohm"
.endc
.end
