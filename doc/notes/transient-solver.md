# dqs transient too slow with the default solver

The whole-macro transient with the 88 kit cells of the phase generator ran at about 330 CPU-seconds per simulated microsecond with ngspice's default sparse solver, so one 7.3 us dqs record took 40 CPU-minutes and the six corner runs alone exceeded the 150 CPU-minute budget of the whole sign-off run.

The dqs and mismatch decks set `.option klu`. KLU brought the run to about 130 CPU-seconds per microsecond. The CPU time of every bench is recorded by `make dr4`.
