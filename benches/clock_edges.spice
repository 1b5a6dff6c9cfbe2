* Breakpoints on the sequencer's clock edges, for every deck that runs it through d_cosim.
* Icarus cannot step back: a step that ngspice rejects and retakes after the sequencer has
* passed an edge prints "time reversal ... in Icarus Shim VPI" and voids the run. A breakpoint
* on every edge keeps ngspice from stepping across one, whatever its maximum step.
vedge edge 0 pwl(0 0 5n 1 10n 0) r=0
redge edge 0 1meg
