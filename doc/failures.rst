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

comp_delay, second round on the three-preamplifier chain
--------------------------------------------------------

The chain of attempt 8 was taken as the starting point and changed one step at a time. The final
cell (attempt 23) has a cross-coupled load of k = 0.13 instead of 0.33, narrower last-stage diodes,
two bleed units a side instead of three, faster first and second stages, and a narrower third pair
under a larger top resistor. It is faster at every corner than attempt 8, for 637 instead of 606 uA
at tt, and every pair and tail keeps at least 10.8 mV of headroom. The slow corner is still 25 ps
above the 1.0 ns limit on the schematic, and tt is 27 ps under the 0.8 ns design target.

A step response at slow, rerun on a copy of the comp_step deck with the differential output of each
stage saved, shows where the time goes in the cell of attempt 17. The differential outputs of the
first three stages cross zero 0.20, 0.32 and 0.40 ns after the input and the last stage 0.50 ns
after it. The
single-ended node then crosses the first inverter's threshold 0.80 ns after the input and Q crosses
VDD/2 at 1.06 ns. With Q low, single sits at 0.34 V, about 0.28 V below that inverter's threshold
at slow, and the feedback resistor carries 35 uA that the single-ended stage must first take over.
With 10 mV of overdrive, single rises at about 0.8 V/ns, which is about 20 uA into its node. The back
end (last stage to Q) takes 0.56 ns of the 1.06 ns. No single change of the inverters, the
single-ended stage or the feedback resistor gained more than 0.02 ns at slow, but narrower diodes
on left and right did (attempts 20 to 23).

Attempts 9 to 23 ran ``signoff sim CONFIG comp_step --corner C --samples 0 -j 1`` and
``signoff sim CONFIG cmp_headroom --corner C --schematic --samples 0 -j 1`` on the schematic, with
CONFIG a copy of signoff/juradm.toml whose schematic library points at the candidate cell. Where a
stage was removed, cmp_headroom ran from a copy without the rows of that stage. Headroom is the least
VDS - VDS,sat of any pair or tail in either state of Q, and the current is i_cmp_ua at tt. Delays
are in ns.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10 20

   * - Attempt
     - tt
     - slow
     - slow_hot
     - fast
     - Result
   * - 9. No third preamplifier, the second drives the last pair
     - 0.82
     - 1.14
     - 1.04
     - not run
     - 522 uA, least headroom 11 mV. The front end is 0.12 ns faster but the back end is slower by
       as much, because the last pair is less steered.
   * - 10. No second or third preamplifier
     - 0.81
     - 1.26
     - 1.09
     - not run
     - 422 uA. Last tail 12 mV out of saturation at slow_hot, and trip points of +34 and -16 mV at
       slow_hot.
   * - 11. Attempt 9 with the whole back end (last stage, bleeds, single-ended stage) scaled by 4/3
       at equal densities
     - 0.83
     - 1.13
     - 1.04
     - not run
     - 592 uA, last pair 7 mV. The single-ended stage alone scaled by 4/3 gave 1.15 ns and the
       inverters by 1.5 gave 1.14 ns at slow.
   * - 12. Hysteresis switches driven by single and middle instead of Q and QB
     - 0.97
     - 1.30
     - 1.22
     - not run
     - Trip points +11 and -1 mV at slow, hysteresis tail 34 mV out of saturation with Q high.
       Driven by Q and middle: 1.32 ns at slow, trip point +11 mV.
   * - 13. Cross-coupled load at k = 0.5
     - 0.97
     - no value
     - 1.16
     - not run
     - Slower, and the slow run gave no delay.
   * - 14. Cross-coupled load at k = 0.2, then 0.13
     - 0.84, 0.83
     - 1.09, 1.09
     - 1.01, 0.99
     - not run
     - 622 and 632 uA, headroom unchanged. A smaller k raises the pole of the last stage more
       than it lowers its gain.
   * - 15. k = 0.13 with two bleed units a side instead of three
     - 0.83
     - 1.09
     - 1.01
     - not run
     - 585 uA. The last pair now keeps 22 mV at slow, so the first and second tails (11 and
       13 mV at slow_hot) set the least headroom.
   * - 16. Attempt 15 with a first stage of 160 uA and 2.8 kOhm loads
     - 0.80
     - 1.05
     - 0.97
     - not run
     - 604 uA, but trip points fall to +17 and -13 mV at slow and the first tail keeps 5 mV at
       slow_hot.
   * - 17. Attempt 16 with 36 uA of hysteresis current and a 40 um first pair
     - 0.82
     - 1.08
     - 0.99
     - 0.71
     - 610 uA, least headroom 21.8, 10.1, 47.9 and 45.0 mV (slow, slow_hot, tt, fast).
       loop_idle 35.9 MHz and 0.979 mW at tt, 24.8 MHz at slow_hot, 53.3 MHz at fast. All 30
       mismatch samples at tt finished, the worst at 0.855 ns.
   * - 18. Attempt 17 with a first stage of 180 uA, 45 um pair and 40 uA of hysteresis current,
       and a second stage of 120 uA with a 7 um pair and 3.9 kOhm loads
     - 0.81
     - 1.06
     - 0.97
     - 0.70
     - 654 uA, least headroom 7.8 mV (second tail, slow_hot). loop_idle 1.031 mW at tt, but
       1 of 30 mismatch samples at tt stopped with "timestep too small" on the slow ramp, so
       it was not kept.
   * - 19. Mirror-loaded last stage driving the first inverter directly (no diode loads, no
       single-ended stage), with a 10 uA cross-coupled NMOS pair across the third stage's loads
     - 0.81
     - 1.04
     - 0.98
     - not run
     - 516 uA, but the last pair is 49 to 202 mV in triode with Q low, and the third pair 37 mV
       at slow_hot. See below.

   * - 20. Attempt 17 with last-stage diodes and single-ended sources of 6 um, then 5 um, and
       cross-coupled devices scaled to keep k = 0.13
     - 0.81, 0.80
     - 1.06, 1.06
     - 0.98, 0.97
     - not run
     - Last pair 6 mV in saturation at slow with 6 um, and 8 mV in triode with 5 um. The diode
       capacitance on left and right sets the speed of the last stage.
   * - 21. 6 um diodes with a last tail of 70 uA and a 3.5 um pair, and a third-stage top
       resistor of 8.5 um instead of 7.5 um
     - 0.80
     - 1.04
     - 0.98
     - not run
     - 622 uA, least headroom 7 mV (third pair, slow_hot). Without the larger top resistor the
       last pair was 5 mV in triode.
   * - 22. Attempt 21 with the second stage of attempt 18
     - 0.79
     - 1.03
     - 0.97
     - 0.69
     - 641 uA, least headroom 7.5 mV. All 30 mismatch samples finished (worst 0.824 ns).
       loop_idle 36.0 MHz and 1.015 mW at tt, 24.9 MHz at slow_hot, 53.5 MHz at fast.
       With a last tail of 80 uA as well: 1.024 ns at slow and 3.7 mV, but 1 of 30 mismatch
       samples stopped with "timestep too small".
   * - 23. Attempt 22 with a 4 um third pair, a 10 um third-stage top resistor, and 5.5 um
       diodes and sources (final cell)
     - 0.77
     - 1.03
     - 0.95
     - 0.67
     - 637 uA, least headroom 16.5, 10.8, 30.3 and 40.0 mV (slow, slow_hot, tt, fast).
       loop_idle 36.1 MHz and 1.011 mW at tt, 24.9 MHz at slow_hot, 53.7 MHz at fast.

In attempt 19 the last pair's drain is the single-ended node itself. With Q low, single settles
where the feedback resistor carries the whole tail current, 1.2 V below middle at tt, so the pair
leaves saturation. A 6 to 10 kOhm feedback resistor still leaves the pair 7 to 35 mV in triode at
tt, and middle then swings too little at slow, where the delay grows to 1.15 to 1.41 ns. A tail of
30 to 50 uA gives 1.08 to 1.21 ns at slow and still leaves the pair in triode at tt. A lower common
mode of the third stage would give the pair room, but the third pair is already at the edge of
saturation at slow_hot.

Steps that gave no gain at slow on the cell of attempt 17 were: a feedback resistor of 14, 16 or
23 kOhm (1.11, 1.09 and 1.09 ns, although 14 kOhm gave 0.77 ns at tt and 0.96 ns at slow_hot), a
first inverter of 3/4, 4/6 or 3/8 um (1.08 to 1.10 ns), a second inverter of 4.5/9 um (1.08 ns), a
single-ended stage of ratio 1.5 (1.09 ns), mirror ratios of 1.1 and 1.3 instead of 1.2 (1.10 and
1.09 ns), an NMOS mirror at L = 0.13 um (1.09 ns), a last tail of 40 uA with 30 uA bleeds
(1.15 ns) and one of 80 uA with 10 uA bleeds (1.07 ns at slow, 1.02 ns at slow_hot).
On the cell of attempt 8, a first inverter of 2/4 or 1.5/3 um gave 1.13 and 1.16 ns, a mirror ratio
of 1.0 gave 1.15 ns, and a 12 or 30 kOhm feedback resistor gave 1.15 and 1.17 ns (0.81 and
0.91 ns at tt).

Two steps on the final cell were faster but were not kept. Diodes of 5 um gave 1.021 ns at slow
and 0.944 ns at slow_hot, but the tt run stopped with "timestep too small". The same with the first
stage of attempt 18 gave 1.013, 0.932, 0.760 and 0.660 ns (slow, slow_hot, tt, fast) at 661 uA with
7.8 mV of headroom. Neither step got a mismatch run or a loop_idle run.

The final cell ran 30 mismatch samples at tt
(``signoff sim CONFIG comp_step --corner tt --samples 30 -j 3``). All 30 finished, and the worst
gives ``delay_ns = 0.804``.

comp_step stopped at slow_cold_fastrc
-------------------------------------

The first crossings run stopped comp_step at slow_cold_fastrc with "timestep too small" at node
inp, 1.02 us into the slow ramp, as Q flipped on the extracted comparator. The same deck ran to
the end with a step limit of 0.5 ns or 2 ns, or with a tighter abstol, so the stop was
numerical, as for the mismatch samples above.

*Fix:* the slow ramp runs with a 0.5 ns step limit. comp_step then finished at the four corners
and the five crossings (``signoff sim design/crossings.toml comp_step --corner C``).

CI took 54 minutes once the core was drawn
------------------------------------------

The first CI run with juradm_cmp, juradm_ota and juradm_rc extracted took 3222 s on 8 cores,
against a 30-minute aim. Each loop_idle, loop_sine and power_up run took 400 to 750 s, three
times as long as on the schematic, and loop_idle runs 34 times (30 of them mismatch samples).
The 20 ps print step of those decks also caps ngspice's time step at 20 ps, so every step of
the slow integrator ramps cost a solve of the larger extracted netlist.

*Fix:* a 100 ps print step in loop_idle, loop_sine and power_up. The error control still
shortens the step at each edge. loop_idle at tt on the extraction took 125 s instead of about
400 s, and gave f0 = 35.73 MHz against 35.70 and offset_mv = -1.83 against -1.82
(``signoff sim`` with a copy of the deck).

The model's f0 read 10.5% above the transistors at tt
-----------------------------------------------------

The first model bench took the OTA's gain-bandwidth from a copy of the open-loop measurement
of ota_loop, which gives 175 MHz at tt. With it the model gave f0 = 39.5 MHz against 35.8 MHz
for the transistor loop, outside the 10% of f0_model_agree. In that copy the X plate of Cint
floats behind Rin and Rfb, so Cint loads VINT only through about 30 kOhm. In the loop the
virtual ground holds X, and each FB edge moves X by about 17 mV and VINT by about 19 mV
through Cint (probed in the transistor loop at tt). The model's OTA is an ideal single-pole
source, so its pole must be measured with the load that it drives in the loop.

*Fix:* tb/model/integrator.spice measures A0 and GBW with the X plate of Cint at AC ground
(92 MHz at tt, printed as ota_gbw_mhz, with the light-load figure beside it as
ota_gbw_light_mhz). f0_err_pct fell to 2.7% at tt, and to 2.6 to 3.6% at the other locked
corners (``signoff sim`` of the model bench, one corner at a time). No parameter was scaled.

The model bench stopped on the comparator's operating point under the Rin fault
-------------------------------------------------------------------------------

The first model bench refused any operating point that ngspice reached only through its
transient fallback, because that fallback can leave a latch metastable. With Rin at half
length at slow, gmin and source stepping failed on the comparator deck, although that deck
uses juradm_rc only for Rfb and its trip points and delays came out equal to the nominal run.
The fault then ended in a bench error instead of a low SNDR.

*Fix:* the comparator deck prints Q after each operating point and at the start of each
transient, and the bench accepts the fallback only while every one of them is within a tenth
of VDD of ground. The fault at slow then gave r_in_kohm = 32.97 and sndr_db = 26.9 dB
(``signoff sim`` of the model bench on a copy with the patch applied and ``make layout``
rerun).
