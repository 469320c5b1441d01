Design review
=============

The architecture was reviewed before design work by reviewers who had only the requirements and the plan. Each finding below was shown by a concrete failing case. A second reading of the plan added R1 and R2. The table records the fix taken and the run or test that covers it. A run named here is a make target whose output is kept under ``records/``, failures included.

.. list-table::
   :header-rows: 1
   :widths: 6 28 9 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - At ss, 1.62 V and -20 C a rail-driven 1.8 V transmission gate has a dead band of about 0.3 V around VCM.
     - serious
     - Every switch that passes a mid-rail voltage is a native nfet_03v3_nvt driven from 0 to VDDA, with a pfet_01v8_lvt beside it in the selectors and the multiplexer.
     - ``make dr1`` (switches bench at the slow corner) for the core and multiplexer switches. The OTA's own switches are not in that sweep. The dqs bench at the slow corner.
   * - DR2
     - The tail of a telescopic OTA with a 1.8 V input pair keeps only 0.06 to 0.09 V at the slow corner.
     - serious
     - LVT input pair, VCM at 0.55 VDDA, tail Vds - Vdsat of at least 0.1 V with the source common mode 50 mV above VCM.
     - ``make dr2`` (headroom bench at the slow corner, source common mode at VCM +- 50 mV, hold and auto-zero).
   * - DR3
     - The agreement row would compare a 95 dB mismatch leak with the transient's numerical floor.
     - serious
     - The agreement runs drive the I pair through 1 kOhm and the Q pair through 100 Ohm, and the model runs noise-free.
     - Belongs to the model and its agreement bench, which are not built yet (listed in ``signoff/pending``).
   * - DR4
     - Six dqs runs, 30 mismatch samples and the faults reach 186 to 380 CPU-minutes against 150.
     - serious
     - The mismatch bench runs the phase generator's RTL through d_cosim. The CPU time of every bench is measured.
     - ``make dr4`` records the CPU time of each bench at each of its corners.
   * - DR5
     - With a 20 uA tail a 0.76 V step needs 31 ns of the 31.25 ns hold window at the slow corner.
     - moderate
     - 60 uA tail per OTA.
     - The dqs bench at the slow corner (SEL 1 places the full step on the output). A dedicated settling printout is not built yet.
   * - DR6
     - In hold the OTA input common mode moves by 0.85 times the source common-mode error.
     - moderate
     - Gain and headroom are held with the OTA input common mode at VCM +- 45 mV.
     - ``make dr2``. A dqs run with the source common mode moved is not built yet.
   * - DR7
     - The Q channel compares bank A with bank B, so skew between bp_a and bp_b leaks into the image.
     - moderate
     - bp_a and bp_b have matched drivers, and both banks' bottom-plate switches and multiplexer paths are equal.
     - ``make dr1`` prints both banks' switches and both multiplexer paths. The planted skew on bp_b belongs to the model (not built yet).
   * - DR8
     - A slot slip that pairs I(n) with Q(n-1) moves irr_db by 1 dB while the self-image rises to -5 dBc.
     - moderate
     - The dqs post pairs I and Q by IQ and FRAME, prints gain and self-image, and fails above -30 dBc.
     - ``tests/test_dqs_post.py`` (a record with Q shifted by one slot fails, a correct one passes).
   * - DR9
     - At the fast resistor corner the trim step reaches 3.76 %, so the bias budget does not close.
     - moderate
     - res_high_po in both current branches, and a multiplicative trim whose range and step follow the simulated spread.
     - The bias bench at all 27 points, and the bias_codes bench (all 16 codes at each corner).
   * - DR10
     - The plan timed start-up from 90 % of the supply, the row from the ramp's start.
     - moderate
     - Time runs from the start of a 1 us ramp, with an 8 us design budget.
     - The startup bench at the three corners.
   * - DR11
     - 32 flops at 160 MHz cost more than the 250 uW budgeted for the phase generator.
     - moderate
     - 320 uW budgeted.
     - The dqs bench prints VDDD power apart (power_vddd_uw).
   * - DR12
     - Each OTA is open loop in its non-overlap ticks and would drift toward a rail.
     - moderate
     - A switch across each OTA's outputs is closed in those ticks (sh_i in ticks 5, 6 and 15, sh_q in tick 6).
     - The dqs bench. The printout of the OTA output at the start of tick 7 is not built yet.
   * - R1
     - The image tone leaves two baseband products, at -1.5625 and +1.5625 MHz. Counting only the first, a 3 % gain step on the odd samples of both channels reads as perfect rejection while the true figure is 36.5 dB.
     - serious
     - irr_db is wanted power over the summed power of both products. The budget holds the root-sum-square of (a - b) - (c - d) and (a - b) + (c - d) under 5 % for 38 dB and under 2.2 % for 45 dB.
     - ``tests/test_dqs_post.py`` (both cases of the finding give 36.6 dB and 35.1 dB). The model, when built, uses the same measurement.
   * - R2
     - The binding image-rejection rows could be met on the schematic core, so a layout that couples an input into a floating bank would pass.
     - serious
     - The core gets a configuration of kind analog with DRC, LVS and the dqs bench on the extracted core at every corner, holding 38 dB there.
     - Not built yet: the core is not drawn. Listed in ``signoff/pending``.
