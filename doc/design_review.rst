Design review
=============

The architecture was reviewed before design work by reviewers who had only the requirements and the plan. Each finding below was shown by a concrete failing case. A second reading of the plan added R1 and R2, the review of the changed plan added C1 to C4, R3 to R6 were found in the first corner and layout runs, R7 in the first path-fit records, and the review of the landed macro added L1, L7 and L8. The table records the fix taken and the run or test that covers it. A run named here is a make target whose output is kept under ``records/``, failures included, unless the row says that it was a run outside the records.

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
     - ``make dr3`` repeats the dqs bench for SEL 0 at reltol=1e-4 at tt, slow and fast. At revision 2834ae4, against the CI run of ``make dr4`` at reltol=1e-3 (the sign-off's), it gave image rejections of 75.84, 77.23 and 76.42 dB against 75.81, 77.81 and 76.47 dB, THD of the I channel -92.0, -92.8 and -80.8 dBc against -91.2, -85.4 and -80.5 dBc, and of the Q channel -94.7, -88.2 and -93.2 dBc against -91.8, -86.3 and -90.4 dBc. The image rejection moves by 0.6 dB or less, so the sign-off's reltol does not set it, while THD near -85 dBc is partly numerical. With ideal paths and its noise from ``make noise``, the model gives a median of 77.5 dB over seeds 0 to 29 (``make model``), the noise floor named in the failing case, so the model runs noise-free in the agreement. The agreement bench fits the model from the path-fit frames of its own record and then reads the image tone from the same transient. Its trial run at tt with nominal devices (``signoff sim signoff/araqsel.toml agreement --corner tt --samples 0`` at revision f53205b, a run outside the records) gave 54.15 dB from the model and 54.05 dB from the transistors, leaks of 783 and 792 uV, so the imbalance leak stands about 20 dB above the 76.6 dB that the transistors leave at nominal.
   * - DR4
     - Six dqs runs, 30 mismatch samples and the faults reach 186 to 380 CPU-minutes against 150.
     - serious
     - The dqs, mismatch, core and settling benches run the phase generator's RTL through d_cosim, and only the macro bench simulates its kit cells.
     - ``make dr4`` records the CPU time of every bench at each of its corners (agreement, logic and flow included) and the wall and CPU time of one whole ``.ci/run``, measured with /usr/bin/time. At revision 2834ae4: 4.5 to 4.7 CPU-minutes per dqs run, 9.2 for the macro bench, 69.1 for the 30 mismatch samples, 12.7 for the three agreement samples, 3.8 to 4.4 per core corner (both selections), and 169.4 CPU-minutes and 30 min 20 s for the whole ``.ci/run`` on 8 cores (see L8).
   * - DR5
     - With a 20 uA tail a 0.76 V step needs 31 ns of the 31.25 ns hold window at the slow corner.
     - moderate
     - 60 uA tail per OTA, raised to 70 uA with a 0.5 pF capacitor from the NMOS cascode gate to the tail after the OTA was resized for offset (C2).
     - The settling bench (``make dr5``) prints the I-slot and Q-slot error at the next stage's sampling instant after a 0.76 V step, at tt, slow and fast.
   * - DR6
     - In hold the OTA input common mode moves by 0.85 times the source common-mode error.
     - moderate
     - Gain and headroom are held with the OTA input common mode at VCM +- 45 mV.
     - ``make dr2``, and ``make dr6`` (the dqs bench at the slow corner with the source common mode at VCM - 50 mV and VCM + 50 mV).
   * - DR7
     - The Q channel compares bank A with bank B, so skew between bp_a and bp_b leaks into the image.
     - moderate
     - bp_a and bp_b have matched drivers, and both banks' bottom-plate switches and multiplexer paths are equal.
     - ``make dr1`` prints both banks' switches and both multiplexer paths. In ``make model`` a 100 ps delay on the bank B paths gives 73.6 dB with both image products counted, and 76.6 dB from the product at the wanted bin alone, the figure that the failing case gives.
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
     - The macro bench prints VDDD power apart (power_vddd_uw).
   * - DR12
     - Each OTA is open loop in its non-overlap ticks and would drift toward a rail.
     - moderate
     - A switch across each OTA's outputs is closed in those ticks (sh_i in ticks 6 and 15, sh_q in tick 6; OTA I stays open in tick 5, see L1).
     - The settling bench prints each OTA's differential output at the start of tick 7 (``make dr5``).
   * - R1
     - The image tone leaves two baseband products, at -1.5625 and +1.5625 MHz. Counting only the first, a 3 % gain step on the odd samples of both channels reads as perfect rejection while the true figure is 36.5 dB.
     - serious
     - irr_db is wanted power over the summed power of both products. The budget holds the root-sum-square of (a - b) - (c - d) and (a - b) + (c - d) under 5 % for 38 dB and under 2.2 % for 45 dB.
     - ``tests/test_dqs_post.py`` (both cases of the finding give 36.6 dB and 35.1 dB). The model, when built, uses the same measurement.
   * - R2
     - The binding image-rejection rows could be met on the schematic core, so a layout that couples an input into a floating bank would pass.
     - serious
     - The core is drawn, and every bench of the models configuration simulates its extraction, so the image-rejection rows hold on the extracted core at every corner and both selections. The core's configuration of kind analog holds DRC, LVS and the core row (the image rejection left by the fitted path gains).
     - ``signoff/araqsel_core.toml`` and the dqs bench in ``signoff/araqsel.toml``, both in CI.
   * - C1
     - With the kit-cell phase generator in every long transient, the sign-off with the extracted core and the faults reaches 220 to 295 CPU-minutes.
     - serious
     - The dqs, mismatch and core decks run the RTL in d_cosim without the 0.1 ns step limit. The layout fault is aimed at LVS.
     - ``make dr4`` (117 CPU-minutes for both whole runs, faults included, at revision 4b0c6e8), and the wall time of ``.ci/run``. With the path fit (2.47 us per mismatch sample) and the agreement bench (5.73 us per sample) the sign-off is over the budget, and on the machine of the run at fee6291 ``.ci/run`` took 1 h 17 min on 8 cores and 483 CPU-minutes (timed outside the records). Replaced by L8.
   * - C2
     - Averaging all Q samples cancels bank A's +alt against bank B's -alt, so offset_q hid a per-bank 3 sigma of about 6.8 mV.
     - serious
     - The mismatch post prints the worse bank's offset with its sign under offset_q_mv, and both banks beside it. The OTA input pair is 48/1.1 and its loads 140/2, for a predicted output sigma of 1.12 mV.
     - ``tests/test_mismatch_post.py`` (both orders, a DC-only and an fs/2-only record, a garbled table), the 30-sample mismatch run in CI, and the ota_offset bench. In that run's 30 samples with the extracted core (``make dr4`` at 4b0c6e8) each Q bank reaches 4.77 mV at 3 sigma, over the 4 mV budget, and the row reads 4.90 mV against 6 mV. OTA Q's output sigma over 100 samples is 1.05 mV against the 1.3 mV budget (``make ota-offset-spread``), so those 30 samples draw high. In the CI run of ``make dr4`` at 2834ae4, after the changes of L1 and L7 and with the frames after the common modes have settled, the same 30 samples give -3.01 to 3.37 mV (bank A) and -3.35 to 3.15 mV (bank B), inside the 4 mV budget; which change moved them was not separated.
   * - C3
     - A 100 ps delay on bp_b leaves the model's image rejection near 77 dB, so the planned model fault cannot fail its row.
     - moderate
     - The model fault is a slip in a schematic block that the fitted path gains see: bank B's multiplexer path wired straight.
     - ``tests/faults/mux_bank_b_straight.patch``, a [[fault]] command that runs the mismatch bench once at nominal devices under ``tests/faults/model_nominal.toml`` (its row holds model_irr_db to 38 dB). Its trial run (outside the records) gave -3.0 dB, with both fitted bank B gains at -0.999; the 30-sample rerun would cost about half the sign-off.
   * - C4
     - A broken macro still draws about 480 uW, so a power-only bench passes it.
     - moderate
     - The macro bench measures the IQ period and high time and the FRAME period, and its post voids the power figure when one is off or the power window is not two frames. With DC levels on both pairs, it also pairs one frame of samples by FRAME and IQ, prints the gain and the worst slot's distance from the sign pattern, and fails on a wrong sign, slot or pair.
     - ``tests/test_macro_post.py``, and the macro bench at tt in CI.
   * - R3
     - The posts read the next stage's capacitor 1.5 ns after its sampler opened, so THD at the slow corner (-52.2 dBc) and the gain (+0.44 dB) carried that sampler's own charge injection.
     - serious
     - Every post reads OUTP - OUTN at the macro's pins 1 ns before the next stage's clock falls, with the next stage connected.
     - ``tests/test_dqs_post.py`` and the dqs bench at every corner (note: THD at the slow corner read from the next stage).
   * - R4
     - In the first drawn core each bank's driven plate coupled 0.9 to 1.7 fF into the other banks' OTA-side plates, which cut the image rejection from about 120 dB to 61.6 dB at tt.
     - moderate
     - Driven and OTA-side nets leave the array on opposite sides, alternate columns are mirrored, and grounded metal4 shields run in the OTA-side gaps.
     - The dqs bench and the core bench on the extracted core at every corner (note: Coupling between the core's capacitor banks).
   * - R5
     - Both CMFB phases are high in reset, which ties the OTA outputs to VCM and holds VCM at 1.20 V instead of 0.99 V at tt. VCM needs about 2 us after reset to settle, and a dqs record taken during that time read 12 dB more THD at the slow corner.
     - moderate
     - The core record starts at 1.93 us, after VCM has settled. The dqs record starts at 1.33 us: started there instead of at 2.67 us, its image rejection was the same to 0.001 dB at tt and slow for SEL 0, and THD read -90.7 and -90.9 dBc in the I channel, -91.3 and -87.5 dBc in the Q channel (scratch runs of the dqs deck with only that start changed, not kept in the records). The mismatch and agreement path-fit frames start at 0.43 us, while VCM is still 66 mV high. The reset state itself is not changed: no state tried brought VCM and the OTA common modes within 1 mV by 0.4 us.
     - Replaced by L7.
   * - R6
     - The self-image reads -50.1 dBc at the slow corner (SEL 0), which is what a tracking delay of about 1.1 ns between the channels gives (mirror amplitude of half the tone's phase over that delay), against the 0.3 ns budget. The I capacitors' bottom plates are held by OTA I in auto-zero while they track, and the banks' go straight to VCM, so the I channel follows the input later.
     - minor
     - No row holds the self-image, and a delay common to a whole channel leaks nothing into the image. No trim was made: matching the delay would need about 2 kOhm more in each bank's bottom-plate path, which the 2 kOhm switch budget does not allow, and OTA I's output impedance does not track such a resistor over the corners.
     - The dqs bench prints self_image_dbc at every corner. In ``make dr4`` it reads -53.6 and -55.3 dBc at tt, -51.9 and -53.0 dBc at slow and -56.7 and -59.1 dBc at fast (SEL 0 and 1), and the macro bench with the kit-cell phase generator -54.0 dBc at tt.
   * - R7
     - The core and mismatch testbenches stepped their inputs in tick 6, when the bank that had just sampled still floats. The step reached its plates through the selectors' off capacitance, so the core bench read gain_c_plus and gain_d_plus about 0.5 % low and 77.7 dB of image rejection from the path gains at tt.
     - moderate
     - Inputs now step in tick 8, while both channels hold. The circuit is unchanged (note: Input steps in tick 6 reached the bank that had just sampled).
     - The core bench at tt for SEL 0 then reads all eight gains within 1.4e-4 and 96.2 dB. The path-fit frames of the mismatch and agreement benches step in tick 8 too.

   * - L1
     - az_i and trk_i, and the tracking bank's bp and trk, rose on the same clock edge from a set flop and a reset flop, so through the drivers az_i rose 111 ps after trk_i at tt, 235 ps at slow and 60 ps at fast. The I capacitors' top plates met the new input while their bottom plates floated on OTA I. d_cosim gives every phase one delay, so no slow or fast bench saw it, and the kit-cell macro bench read -70.8 dBc of THD in the I channel against -81.9 dBc with the RTL. sh_i also closed on the edge where az_i opens.
     - serious
     - Every pair of phases whose order matters is a tick apart in the RTL and in the logic bench's reference sequence: the I selectors close in tick 1, a tick after az_i, the tracking bank's selector in tick 8, a tick after its bottom plates, and sh_i closes in tick 6, a tick after the sampling edge (ticks 6 and 15 in all).
     - The logic bench in CI, and its test cases that move each of those edges back onto the shared edge (``tests/cases/logic_*.patch``, each counted as failures). ``make macro-floor`` runs the kit-cell macro with the dqs tone record at tt and slow (note: Error floor of the I channel with the kit-cell phase generator). At 2834ae4 the kit cells read -92.7 and -91.5 dBc of THD in the I channel and a floor of -85.9 and -88.2 dBc at tt and slow, against -91.2 and -85.4 dBc and -87.1 and -87.7 dBc from the RTL in the CI run (SEL 0). The RTL's -85.4 dBc at slow is numerical: ``make dr3`` reads -92.8 dBc there at reltol 1e-4.
   * - L7
     - Both CMFB phases high in reset tied each OTA's outputs to VCM and held VCM at 1.20 V, and no static state keeps both common-mode loops at their operating points, so every bench spent 1.3 to 2 us after reset before its records, and the path fit read its offsets during that time.
     - serious
     - In reset, OTA I is in auto-zero, both banks sit across OTA Q with their bottom plates at VCM, OTA Q's outputs are shorted and only cm1 is high, which loads nothing. After release, 64 ticks of refresh with every selector and multiplexer switch open and cm1 and cm2 alternating four times a period precede tick 0 of sample 0. The refresh runs after release and not in reset, because a counter that RST_N holds could only start unknown. The VCM divider draws 45 uA from a 10 kOhm source, so VCM recovers four times faster (note: VCM pulled up during reset).
     - ``make reset`` (``records/reset.txt``, ``doc/reset_settling.png``): from an operating point with every phase low, VCM is within 1 mV 0.89, 0.99 and 0.79 us after release at tt, slow and fast, and both OTA output common modes 1.29, 1.49 and 1.29 us after it. Every record starts after those times at its corners, and the core post fails when VCM moves by more than 1 mV over its frames.
   * - L8
     - A clean-clone ``.ci/run`` took 42 min 48 s on 8 cores and 244 CPU-minutes, and the macro bench alone about 30 minutes of one core, so a 2-core machine would pass CI's 120 minutes.
     - serious
     - The d_cosim benches clock the RTL from a digital clock, which halves their CPU time (note: Clock edges set the CPU time of the d_cosim benches). The macro bench measures power over two frames once VCM has settled and checks DC levels on both pairs and the sign pattern of four samples instead of a 32-sample tone record. Every record starts from what ``make reset`` measures.
     - ``make dr4`` (``records/dr4.txt``), which records every bench at each of its corners and the wall and CPU time of one whole ``.ci/run``. At 2834ae4 no bench run takes 10 CPU-minutes (the macro bench 9.2), but the whole ``.ci/run`` took 169.4 CPU-minutes and 30 min 20 s on 8 cores, so the budget stays open in ``signoff/pending`` (cpu_budget) with the next levers named there. ``make clock-stand-in`` runs the dqs bench at the slow corner with the RTL clocked through a kit inverter, against the digital clock.
