Design failures
===============

Each entry is a failure met while the design was built, with its cause and its fix. Entries
that belong to a limit still missed also record each attempt at it.

bias_up passed a bias that never started
----------------------------------------

The first bias_up took the settled current from the end of the same ramp run. With the
start-up injector removed from juradm_bias, the slow corner still printed a start time near
0 us, because the leakage it settled on was steady before the supply crossed 1.08 V.

*Fix:* a third copy of the bias, started in the conducting state on a steady supply, gives the
settled current, and ``ramp_end_err_pct`` is held to 10% by the row bias_ramp_end. The same
run without the injector now prints ``ramp_end_err_pct = 61.9`` at the slow corner and no
``t_start_us``, so both rows fail (``signoff sim ... bias_up --corner slow`` on a copy).

ota_loop found no operating point at the slow corner
----------------------------------------------------

At ss, 1.08 V and -40 C, gmin and source stepping both failed, ngspice fell back to a
transient operating point, and VINT sat 46 mV from VCM. The open-loop copy, whose DC path is
a 1 MH inductor, never settled, so ``gbw_mhz`` had no crossing and ``a0_db`` read -110 dB.

*Fix:* nodesets on the bias nets and on the integrator nets at VDD/2. The operating point
now converges with no stepping, and ``vint_err_mv`` is -0.8 mV at the slow corner.

The loop benches found no operating point
----------------------------------------

With the second comparator, loop_idle at tt stopped in its operating point ("Transient op
failed, timestep too small"). The closed loop has no stable DC solution, because a latched
comparator rails the integrator, so the search can only land on the metastable balance.

*Fix:* loop_idle and loop_sine start from rest (``uic``) with VCM, X and VINT at VDD/2, and
the bias wakes through its own start-up. Their figures are read after 2 us, when the loop has
long settled (power_up shows it steady within 1.1 us of a supply ramp from zero).

comp_step pulled VCM with the feedback resistor
-----------------------------------------------

The first comp_step tied the 60 kOhm feedback load from FB to the bias block's VCM. Every
toggle of FB moved the divider by about 0.1 V, so the operating point put VCM at 0.509 V and
the trip points were read against the wrong reference.

*Fix:* the feedback resistor ends on a bench source at VDD/2, which stands in for the
virtual ground that the OTA holds in the loop. The trip points are referred to the DC level
of VCM, because kickback still moves VCM by about 2 mV as Q switches.

comp_step found no operating point
----------------------------------

The beta multiplier and the comparator latch together defeated gmin and source stepping, and
one run took 80 s on a transient operating point.

*Fix:* nodesets on VBN, VBP, VCM, Q and QB. A corner now runs in about 4 s.

comp_delay is missed
--------------------

The comparator's delay at 10 mV beyond its trip point is more than 1.0 ns at the slow corners.
The waveforms show the cause. After the step, the node on the off side of the cross-coupled
load must fall about 0.4 V while its cross-coupled device is in triode, and near the trip
point only the pair's excess current (about gm x 10 mV) drives it. The last part of that
crawl passes close to the fold of the hysteresis, where the latch has almost no net gain.

Each attempt below ran ``signoff sim signoff/juradm.toml comp_step`` on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Attempt
     - delay_ns at tt
     - Worst delay_ns
     - Result
   * - 1. Pair 40/1 um, 150 uA tail, loads 2/0.13 um with a cross-coupled ratio of 2.2
     - 1.97
     - 2.46 (slow_hot)
     - Missed. The pair's drain capacitance dominates the load nodes.
   * - 2. Pair 20/0.3 um, 200 uA tail, ratio 2.3
     - 1.17
     - 1.60 (slow)
     - Missed at slow and slow_hot, met at fast (0.99). Kept, because it is the fastest.
   * - 3. Attempt 2 with an rppd resistor of 10 to 20 kOhm between the load nodes and a
       ratio of 3 to 4, to cut the swing of the load nodes
     - 1.15
     - not run
     - No gain at tt, so no other corner was run.
   * - 4. Attempt 2 with an NMOS bleed of 10 to 40 uA from each load node, to keep both
       diodes conducting and the off-side node away from VDD, and ratios of 1.2 to 3.5
     - 1.27 (28.6 mV of hysteresis)
     - not run
     - Slower at equal hysteresis. Below a ratio of 1.6 the hysteresis collapses to 5 mV or
       less.

Other steps were run at tt only and gave no gain: a 300 uA tail (1.57 ns on the first
pair), wider loads (1.69 ns), and diode clamps between the load nodes. The plan's 0.6 ns
would need gain ahead of the hysteretic stage, which changes the block's architecture and so
needs its own review. The row stays in signoff/pending with its best figure.

Comparator tail leaves saturation at the slow corners
-----------------------------------------------------

With the whole tail on one side, comp_step prints a tail headroom of -44 mV at slow and
-74 mV at slow_hot, and a pair headroom of -29 mV at slow_hot. The PMOS loads need a source-gate
voltage near 0.8 V at 1.08 V, and at 85 C the tail's saturation voltage reaches 0.17 V
(gmid_nmos_slow_hot, L = 1 um, 2 uA/um). The comparator still switches at every corner, but
its tail current drops while it is unbalanced. No fix has been found yet that keeps the delay.
