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

comp_delay is still missed with three preamplifiers
---------------------------------------------------

The comparator was rebuilt as the chain of the plan's Comparator section: three rppd
preamplifiers, the hysteresis current steered by Q and QB into one load of the first, a last
pair with diode and cross-coupled loads (k = 0.33), a single-ended stage and inverters. The
delay fell at every corner, but it still exceeds the 0.8 ns design target at tt, slow and
slow_hot, and the 1.0 ns limit at slow and slow_hot.

The waveforms at slow show where the time goes. The preamplifiers reach the last stage's
switching point 0.4 to 0.5 ns after the step. Their gain at slow is 3.2, 2.3 and 2.0, because
a switched stage leaves the next pair's gate near the top of its range, and that pair stays in
saturation only while its own load drop stays below VGS - VDS,sat (about 0.4 V at slow_hot).
With 10 mV of overdrive the last pair is then only partly steered, and the single-ended stage
charges its 20 fF output with about 20 uA, well short of the current it carries once fully
switched. The last stage, the single-ended stage and the inverters take about 0.55 ns at slow.
A step of 50 mV instead of 10 mV shortened the delay by only 0.3 ns, so the back end is slow
in itself as well.

Attempts 1 to 8 ran ``signoff sim signoff/juradm.toml comp_step`` and ``cmp_headroom`` on the
schematic at each corner listed. The other steps ran at slow, and some at tt, with ngspice on
copies of the comp_step deck that signoff wrote, with only the comparator cell changed.
Headroom is the least VDS - VDS,sat of any pair or tail in either state of Q.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10 20

   * - Attempt
     - tt
     - slow
     - slow_hot
     - fast
     - Result
   * - 1. First cut of the chain, last stage k = 0.67 with no bleed, 380 uA at tt
     - 1.39
     - 2.17
     - 1.65
     - 1.19
     - Slower. The off side of the last stage rises to VDD and falls a whole VSG on the
       next edge. Last pair 106 mV in triode once switched.
   * - 2. Bleed of 20 uA on each last-stage load, k = 0.33, narrower first pair
     - 1.12
     - 1.63
     - not run
     - not run
     - Faster, but the last stage gain is 0.7.
   * - 3. Last stage at 60 uA with 30 uA bleeds, second and third stages at 100 and 80 uA
     - 0.94
     - 1.31
     - 1.12
     - 0.80
     - The last pair is 108 mV and the third pair 64 mV in triode once switched, and the
       first tail is 17 mV out at slow.
   * - 4. Attempt 3 with bleeds on the second and third stage outputs
     - 1.07
     - 1.49
     - 1.30
     - 0.91
     - Second pair 90 mV in triode, and slower.
   * - 5. Bleeds on the third stage only, its loads cut to 3.7 kOhm, wider first pair
     - 1.03
     - 1.52
     - 1.25
     - 0.87
     - Every pair and tail in saturation (least 11 mV at slow_hot). Third stage gain 1.3.
   * - 6. Top resistors that drop each stage's tail current replace the bleeds, lower-density
       tail for the second stage
     - 0.98
     - 1.32
     - 1.16
     - 0.85
     - Least headroom 11 mV, 559 uA at tt.
   * - 7. Attempt 6 with a 20 kOhm feedback resistor around the first inverter and
       inverters of 3/6 um
     - 0.88
     - 1.13
     - 1.06
     - 0.77
     - Least headroom 11 mV, 608 uA at tt.
   * - 8. Attempt 7 with last-stage diodes and single-ended sources of 7.5 um instead of
       9 um (final cell)
     - 0.86
     - 1.11
     - 1.04
     - 0.75
     - Least headroom 11 mV, 606 uA at tt. Missed at tt, slow and slow_hot.

Steps that gave no gain at slow: a cross-coupled NMOS pair with its own tail across the
third stage's loads to raise its gain (1.33 to 1.35 ns, because the stage lost bandwidth),
a single-ended ratio of 2 or 3 (no change or slower, because the source gates load the last
stage), a third or a single inverter after the single-ended stage (1.36 to 1.39 ns), a first
pair at L = 0.5 um (1.35 ns), low-density tails at L = 0.5 um (1.15 to 1.17 ns), a 12% larger
hysteresis current (1.14 ns), an rppd between the last-stage loads in place of the bleeds
(1.80 ns), and a last stage at 80 uA (1.31 ns, but its pair 27 mV in triode at slow_hot).
Last-stage loads of 6.6 um gave 1.10 ns, but left the last pair only 5 mV in saturation at
slow, so 7.5 um was kept.

comp_step stopped on some mismatch samples
------------------------------------------

With the new comparator, 1 or 2 of 30 mismatch samples of comp_step at tt stopped with
"timestep too small" at node inp, always on the slow ramp as Q flipped. The same sample ran
to the end with a step limit of 1 ns, a smaller print step or a tighter abstol, so the stop
was numerical.

*Fix:* the slow ramp runs with a 1 ns step limit instead of 2 ns. All 30 samples of the final
cell now finish (``signoff sim signoff/juradm.toml comp_step --corner tt --samples 30 -j 3``),
and the worst sample gives ``delay_ns = 0.901``.

Comparator headroom with three preamplifiers
--------------------------------------------

The tail that left saturation at the slow corners is gone with the revised cell. cmp_headroom
reads VDS - VDS,sat of every pair device and tail with Q low and with Q high, and its least
figure is 43.5 mV at tt, 14.2 mV at slow, 11.2 mV at slow_hot and 40.2 mV at fast (schematic,
``signoff sim signoff/juradm.toml cmp_headroom --corner C --schematic``). The first tail
(slow_hot) and the last pair once switched (slow) have the least margin.
