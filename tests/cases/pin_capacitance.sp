* pin_capacitance: small-signal capacitance at the VREF stage output
* =============================================================================
* pin_capacitance.sp  Pin capacitance of the VREF stage, template of tests/benches.test
* =============================================================================

.lib @MODELS@ tt
.include @NETLIST@

VDD   VDD    0  3.3
VIN   IN     0  1.0
IB    VDD    IBIAS  1u
X1    VDD 0 IBIAS IN OUT refbuf_stage_vref
IAC   0      OUT  DC 0 AC 1

.control
set num_threads=1
op
ac lin 1 100meg 100meg
let cpin_pf = 1e12 * imag(1 / v(out)) / (2 * pi * frequency)
echo "cpin_pf = $&cpin_pf"
.endc
.end
