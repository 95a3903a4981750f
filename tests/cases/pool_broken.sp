* pool_broken: a deck with an unknown subcircuit, which ngspice refuses
* =============================================================================
* pool_broken.sp  Deck that fails, template of tests/pool.test
* =============================================================================

V1    A    0  1.0
X1    A    0  no_such_cell

.control
set num_threads=1
op
.endc
.end
