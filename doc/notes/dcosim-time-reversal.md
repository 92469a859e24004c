# Time reversal between ngspice and Icarus in the logic bench

With d_cosim's default output delay of 1 ns, ngspice now and then rejected a time step that
Icarus had already simulated past, and d_cosim stopped the run with "time reversal ... in
Icarus Shim VPI". signoff voids such a run, so the logic bench gave no figure.

Fix: the d_cosim instance in `benches/logic.sp` has a 10 ns output delay and the transient a
5 ns maximum step. No reversal came back in any variant of the bench that was run.
