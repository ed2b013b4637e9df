Design review
=============

The plan was reviewed before any circuit was drawn. Each finding below was worked as a concrete
case, and the plan carries its fix. Findings R1 to R9 came from the first review, and S1 from a
second reading of the plan. The last column names the row, test or run that covers it. Rows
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
     - ``pair_headroom_mv`` and ``tail_headroom_mv`` printed at every corner by ota_loop (for
       the comparator too, as ``cmp_pair_headroom_mv`` and ``cmp_tail_headroom_mv``) and by
       comp_step. The OTA keeps at least 55 mV everywhere. The comparator's short pair leaves
       its tail 52 mV out of saturation at slow_hot, which the failure log records.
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
