# Next-stage sampler misaligned with the phase generator

The dqs testbench places the next-stage sampler's clock from the time of tick 0, which it computes from the CLK source. The first version counted tick 0 from the wrong CLK edge, so the sampler opened while the multiplexer was still switching between the I and Q slots.

Tick 0 is now the fifth CLK edge of the source (`tick0 = tclk + 5*tick`), checked against IQ in a gate-level run at the typical corner. The posts find each sample from the sampler's falling edge instead of from a computed time, so a slot error shows as a self-image above -30 dBc and fails the bench.
