* pool_divider: a resistor divider whose output the pool test reads
* =============================================================================
* pool_divider.sp  Resistor divider, template of tests/pool.test
* =============================================================================

V1    A    0  @VALUE@
R1    A    B  1k
R2    B    0  1k

.control
set num_threads=1
op
let half = v(b)
echo "half = $&half"
.endc
.end
