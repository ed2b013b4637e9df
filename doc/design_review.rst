Design review
=============

The plan was reviewed before any circuit was drawn. Each finding below was worked as a concrete
case, and the plan carries its fix. Findings R1 to R9 came from the first review, and S1 from a
second reading of the plan. Findings R10 to R16 came from the review of the revised comparator
and of the drawn core, after the first comparator missed its delay. R17 to R19 were found while
the model and its bench were built. R20 to R25 came from the review of the comparator's
extraction and of the I/Q pair, with the whole specification built and only comp_delay open. R26 and R27 came from a later review of the signed-off core, with every row met. R28 came from a reading of the drawn comparator against the kit's latch-up rule. The last column names the row, test or run that covers it. Rows
marked *pending* stand in ``signoff/pending`` until their part is built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A PMOS input pair at ss, 1.08 V, -40 C needs a source-gate voltage of 0.49 to 0.51 V
       for gm/ID = 20, which leaves its tail 30 to 50 mV below VDD - VCM = 0.54 V.
     - Breaks every row at the slow corner.
     - NMOS input pairs with L of 1 um or more over wide NMOS tails. The gm/ID tables at
       ss and -40 C (``gmid_nmos_slow``) confirm the choice.
     - The headroom of every pair, tail and mirror, printed from the schematic at every corner
       by ota_headroom and cmp_headroom (``make headroom``, written to doc/headroom.rst) and at
       the crossings by ``make crossings``. The sign-off benches read nets only, because the
       extraction renumbers the devices.
   * - R2
     - With a pair trip point that is PTAT and the integrator lag left out of the loop delay,
       Cint = 2 pF gives 72 to 74 MHz at the fast corner.
     - Breaks f0_idle.
     - The hysteresis is budgeted over temperature, the loop delay counts the ramp delay, the
       driver and the integrator lag, and Cint is 1.8 pF.
     - f0_idle at every corner; ``vth_hi_mv`` and ``vth_lo_mv`` of comp_step.
   * - R3
     - Cint alone leaves the OTA open at DC, so VINT rails. The loop gain crosses 0 dB twice,
       and a plain search for 0 dB reads the low crossing.
     - Breaks ota_pm and its planted fault.
     - A bench-only DC path across Cint that is open above 1 kHz, the phase margin read at the
       last falling crossing with the phase wrapped, and A0 and GBW from an open-loop copy.
     - ota_pm at every corner, and the planted fault ``ota_cc_diode``, which must fail it.
   * - R4
     - If DC counts, 1 mV of offset caps SNDR at 46.5 dB. A low-sidelobe window over a 5 us
       record counts a spur beside the tone as signal.
     - Breaks the SNDR rows.
     - The exact-edge waveform is filtered analytically, sampled over whole tone periods with
       the mean removed, and read from a rectangular FFT with DC left out.
     - Unit tests: a known third harmonic within 0.5 dB, 10 mV of DC that leaves SNDR
       unchanged, and a spur beside the tone counted as noise.
   * - R5
     - Once juradm_rc is drawn, halving Rin in its SPICE file no longer reaches the simulated
       netlist, because LVS does not compare resistor bodies.
     - Breaks the summing-resistor fault.
     - The layout script reads every size from the SPICE file, and the fault's build reruns it.
       Stimuli refer to the nominal full scale and are never rescaled from the netlist.
     - The summing-resistor fault on sndr_model (*pending*, with the model and the layout).
   * - R6
     - On a 100 us ramp the bias settles near 0.9 V, before VDD crosses 1.08 V, so a plain
       settle time is negative.
     - Breaks CI.
     - ``t_start_us`` is the larger of max(0, settled - crossing) over both ramps.
     - bias_start at every corner.
   * - R7
     - At 3.5 mV of true sigma the 30-sample sigma fails the 4 mV row in about 12% of seed
       sets, and a 0.5 um wide VCM divider alone gives 1.6 mV.
     - Breaks offset_sigma.
     - The total is held at 3.0 mV: an NMOS pair of at least 20 um2 a device, a PMOS mirror of
       at least 8 um2, divider resistors at least 1.5 um wide, and the FB driver's
       on-resistance counted.
     - offset_sigma with 30 samples.
   * - R8
     - A beta multiplier gives 0.58 to 0.71 of its typical current at the slow corners, so a
       stage sized at the typical current falls short there.
     - Erodes the comp_delay margin.
     - Comparator delay and OTA output current are budgeted at 0.6 of the typical current.
     - comp_delay at every corner.
   * - R9
     - Rise and fall skew inside the FB path is corrected by the loop. Only a difference
       between the OUT path and the FB path moves the duty of OUT.
     - Wording.
     - The offset budget names the OUT against FB mismatch, and the driver makes the two
       inverters alike.
     - offset_sigma.
   * - S1
     - At the slow corner a start-up that works only on a fast edge leaves the beta
       multiplier off on the 100 us ramp. Its leakage is steady by the end of that run, so a
       "settled" value taken from the same run reads about 0 us and passes.
     - Dead chip on a slow supply.
     - bias_up takes the settled current from a separate run that starts in the conducting
       state, and prints the error of the current at the end of each ramp against it.
     - bias_start, and the project row bias_ramp_end (``ramp_end_err_pct`` of at most 10%) at
       every corner. With the start-up injector removed from a copy, bias_up at the slow
       corner prints ``ramp_end_err_pct = 61.9`` and no ``t_start_us``, so both rows fail.
   * - R10
     - The pair and tail of a hysteretic stage share VDD minus the source-gate voltage of the
       conducting load, whatever the gates see. At the slow corner a 2 um diode carrying the
       whole 132 uA tail leaves 0.28 V for both, against 0.13 V and 0.11 V needed.
     - Breaks comp_delay and the hysteresis at slow and slow_hot.
     - Each comparator stage is sized from its load's source-gate voltage at the slow corners,
       so that its pair and tail keep their saturation voltage plus margin.
     - cmp_headroom at every corner (doc/headroom.rst), and at the five crossings.
   * - R11
     - A preamplifier pole at 0.78 GHz (40 uA a side into 7 kOhm and a 25 fF gate) takes 0.28 ns
       to cover 83% of the step, against a 0.15 ns share of the delay.
     - Breaks comp_delay at slow, extracted.
     - Each preamplifier keeps its pole above 1.5 GHz with its real load.
     - comp_delay at every corner on the extracted comparator.
   * - R12
     - Holding the hysteresis with the latch ratio behind a gain of 4 needs k = 22, which grows
       the load node from 40 to 72 fF for a net current only 3.1 times larger.
     - Breaks comp_delay.
     - A weak latch after the gain, and the input-referred hysteresis set by a current that Q
       and QB steer into one load of the first preamplifier.
     - ``vth_hi_mv``, ``vth_lo_mv`` and ``delay_ns`` of comp_step; f0_idle at every corner.
   * - R13
     - Once the OTA is drawn, the compensation fault that edits only its SPICE file leaves the
       extraction unchanged, so ota_pm stays met and the fault is not caught.
     - Breaks the faults check.
     - The fault patches the SPICE file and the layout script's Cc route, and rebuilds with
       ``make layout``.
     - The planted fault ``ota_cc_diode`` on ota_pm.
   * - R14
     - A configuration of kind analog cannot include the locked limits of kind models, so the
       rows of the drawn core could be eased unseen.
     - Weakens the gates.
     - The drawn core has its own locked limits (the four corners, comp_delay, ota_pm and
       f0_idle on one block each), included by signoff/juradm_core.toml.
     - The lock check of both configurations.
   * - R15
     - A latch that must flip at its fold within the 10 mV overdrive stays near 1.5 ns at the
       slow corner (1.40 and 1.53 ns in two trials), because the net current at the fold is a
       small part of the stage current.
     - Breaks comp_delay.
     - Three linear rppd-loaded preamplifiers, the hysteresis current into the first, and the
       last stage's positive feedback kept below k = 1.
     - comp_delay at every corner, extracted, and the project row comp_delay_mismatch on 30
       mismatch samples at tt.
   * - R16
     - The headroom figures covered only the input pair, while a trial's last stage had its
       tail 71 mV out of saturation at slow_hot and its pair in triode at slow.
     - Hides a broken stage.
     - cmp_headroom prints the headroom of every pair and tail of the comparator in both
       states of Q.
     - ``make headroom`` at every corner and ``make crossings`` at the five crossings.
   * - R17
     - The open-loop copy of ota_loop leaves the X plate of Cint floating, so its GBW (175 MHz
       at tt) is about twice that of the OTA driving Cint into a held X (92 MHz). A model fed
       with it read f0 10.5% above the transistors.
     - Breaks f0_model_agree.
     - The model bench measures A0 and GBW with the X plate at AC ground. ota_loop keeps its
       own method, because its phase margin is taken in the closed loop.
     - f0_model_agree at every corner.
   * - R18
     - The plan budgets the integrator lag as 1/(2 pi beta GBW). With a single-pole OTA the
       exact lag is 1/(wu + G/C), with G = 1/Rin + 1/Rfb, and the ramp is also slowed by
       1 + G/(C wu).
     - Budget wording only.
     - The model solves the integrator exactly between events.
     - tests/test_model.py, exact periods with a finite OTA.
   * - R19
     - A comparator operating point that ngspice reaches only through its transient fallback
       can leave the latch metastable, while refusing every fallback stopped the model bench
       under the Rin fault instead of showing its SNDR.
     - Breaks the summing-resistor fault.
     - The comparator deck prints Q at every operating point, and the bench accepts a fallback
       only with Q low at each.
     - tests/test_blocks.py, and the fault summing_resistor on sndr_model.
   * - R20
     - Three pair benches at every corner with 30 transient mismatch samples would add about
       318 CPU-minutes to a run that already took 45 minutes, and an undamped 1 nH supply on a
       few pF rings near 2.5 GHz.
     - Breaks the CI time.
     - Gain match from an operating-point deck of both channels' juradm_rc and juradm_drv,
       iq_tone at tt and slow_hot only, iq_idle at tt only, the pair's mismatch transient as a
       make target, and a damped package model with the pair's own decoupling.
     - iq_gain with 30 samples at tt (rows iq_gain_err and iq_ratio_split, about 10 CPU-s for
       the 30 operating points), iq_tone at tt and slow_hot (rows iq_sndr_i, iq_sndr_q and
       iq_irr, 6.9 and 5.8 CPU-min a run over three tone periods) and iq_idle at tt (rows
       iq_pull, iq_crosstalk and iq_spur, 4.9 CPU-min), all through the damped package model.
       In CI 2f1df48 the pair's benches and fault took 22.4 CPU-min, 0.16 of the landed run of
       8c0aac5, and the whole CI 0.82 of it in 25.5 min (``make ci-time`` in that session). In
       CI c23f281 they took 27.6 CPU-min of 107.5 (doc/ci_time.rst). The pair's
       mismatch transient and its SNDR against level are ``make iq-records``, whose page
       doc/iq_records.rst gives the CPU time of each run.
   * - R21
     - Two loops pulled into lock make no beat and no spur, so a bench that only reads the
       largest in-band spur passes at the worst coupling.
     - Hides the main hazard of the pair.
     - iq_idle measures both limit-cycle frequencies from their edges and holds the pull of
       the idle channel to a tenth of the detuning, with a 4% detuning so that three beat
       periods fit in about 2 us, and a planted coupling fault.
     - iq_idle at tt, rows iq_pull, iq_crosstalk and iq_spur, with both f0 from edges and
       three whole beat periods of 1.64 MHz after the step (0.022, -82.7 dBFS and -84.1 dBFS
       in CI 2f1df48). The planted
       fault ``pair_coupling`` (VCMQ's divider left out, VCMI for both channels) passes them
       with a pull of 0.090, so it stands in signoff/pending as a listed miss.
   * - R22
     - A bias branch added for the comparator has a zero-current state of its own, and bias_up
       metered only the OTA's current, so a comparator left unbiased would pass bias_start.
     - Hides a start-up failure.
     - Every bias_up copy meters the OTA's and the comparator's source currents and reports
       the later settling time. comp_step prints the comparator's supply current.
     - bias_start and bias_ramp_end at every corner. The planted fault ``cmp_bias_startup``
       passed the ramps and the ``uic`` release (0.93 us at slow), which start the loop out of
       an inconsistent state, and is caught by the release of R26.
   * - R23
     - At slow_hot the comparator already draws 0.92 of its tt current, so a bias held at the
       cold corner adds almost nothing there, and more current at A1's 0.54 V common mode
       lowers A1's output common mode into the next stage's headroom.
     - Erodes the comp_delay margin, may break headroom at slow.
     - Every current is raised at a constant drop, with loads scaled and tails widened. The
       path is made faster at slow_hot by less node capacitance, within a power budget of
       1.08 mW at tt.
     - comp_delay at every corner on the extraction, cmp_headroom at the corners
       (doc/headroom.rst) and crossings (doc/crossings.rst), power at tt.
   * - R24
     - Bleeds and hysteresis switches placed outside the signal path with the tails add a
       long wire to exactly the nodes whose capacitance sets the delay.
     - Erodes the comp_delay margin.
     - They sit beside their nodes, and only tails, low-density bias units and dummies go
       outside the path.
     - comp_delay on the extraction, and the wire capacitance of each signal net in the
       datasheet.
   * - R25
     - The landed CI took 45 minutes and 277 CPU-minutes on a clean clone of a slower machine,
       against a 30-minute aim, before the pair adds to it.
     - Breaks the CI time.
     - Each bench's CPU time is recorded, and the longest records are shortened by their
       settle time, print step and a short deck where a row needs no whole record.
     - doc/ci_time.rst, generated from the run folders of the landed and the new CI run.
   * - R26
     - ngspice's ``uic`` start sets only the ``.ic`` nodes and puts every other node at 0 V.
       The currents of that state start the VGS/R loop with its injector left out, in
       0.93 us at slow, and still in 0.26 us with xrsupply deleted as well, so the listed
       miss gave the wrong cause.
     - Hides a start-up failure.
     - bias_up releases the held copy from its zero-current operating point, solved by plain
       Newton with the loop nodes held, and withholds ``t_start_us`` when either source
       current 1 us later is under 90% of the conducting copy's, or when that operating
       point fails.
     - bias_start at every corner, and the fault ``cmp_bias_startup``.
   * - R27
     - The comparator met 1.0 ns at slow_hot on the extraction by 2.4% (0.976 ns), and ten
       mismatch samples there gave 0.948 to 1.000 ns (sigma 17.4 ps), so about one part in
       twelve would miss it. The project row sampled mismatch at tt only.
     - A yield loss at the worst corner.
     - A design target of 0.90 ns nominal on the extraction at every corner. The redraw took
       the wire on left, right, a1p, a1n, mirror, middle and QB down by 1.5 to 3 fF each
       (shared gate bars, narrow preamplifier loads, short first-pair drain strips, near
       tracks), the back end was skewed toward the slower edge, the hysteresis current went
       from 36 to 30 uA, and Q lost the output inverter to FB. The extraction now reads
       0.886 ns at slow_hot, and the layout adds 0.105 ns there.
     - comp_delay at every corner, and comp_delay_mismatch over the same 30 draws at tt and at
       slow_hot.
   * - R28
     - The comparator's tail row had substrate ties only at its ends and beside xa3tail, so the
       far ends of the 13 um fingers of xa1tail and xa2tail lay 26.0 um from a tie, over the
       20 um of the kit's rule LU.b. The kit's deck, which the sign-off's drc runs, passes an
       N+Activ shape when any part of it reaches a grown tie.
     - Breaks a rule of the kit (latch-up).
     - A ptap1 between xa1tail and xa2tail: 18.7 um at the worst.
     - ``make latchup`` on every drawn cell, run by ``make signoff``, and its unit tests
       (tests/test_latchup.py), among them a long device whose near end alone reaches a tie.
