# Operating point of the wake-up bench

The wake-up bench first started in power-down. There the bottom plates float (drivers tri-stated, input switches off) and the top plates are cut from vcmt, so the operating point has no unique solution. At slow_cold ngspice stopped with "timestep too small" at the initial point and the bench measured nothing. The bench now computes the operating point with pd low, raises pd 10 ns later and releases it at 262 ns, which is also the order in which the macro meets power-down in use. The power-down bench keeps its start in power-down, where the operating point converged at fast_hot.

The present deck still fails at fast_hot, where its initial point repeats transient operating points without end, as the convert bench does there. The initial point of the whole circuit with pd low needs its own fix at fast_hot.

Later fix: power-down and reset now give every node a defined level, and the deck starts in power-down with reset asserted and the clock stopped, as described in the note on the operating point of the whole circuit.
