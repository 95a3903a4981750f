* pin_capacitance: small-signal capacitance at VREF_OUT of the top cell
* =============================================================================
* pin_capacitance.sp  Capacitance at VREF_OUT, template of the droop tests
* =============================================================================

@HEADER@
.include @NETLIST@

VDD   VDD    0  @VDD@
VIN   IN     0  1.0
IB    VDD    IBIAS  @IBIAS@
X1    VDD 0 IBIAS IN OUT VCM dual_refbuf
IAC   0      OUT  DC 0 AC 1

.control
set num_threads=1

* The operating point comes from a pseudo-transient of 1 ms, which leaves
* the offsets within about 0.01 mV of a longer one.  Newton, gmin and
* source stepping can drive the divider's voltage-dependent resistors out
* of range, which ngspice reports as an error, or end on a state with a
* stage off.
optran 0 0 0 1u 1m 0
op
ac lin 1 100meg 100meg
let cpin_pf = 1e12 * imag(1 / v(out)) / (2 * pi * frequency)
echo "cpin_pf = $&cpin_pf"
.endc
.end
