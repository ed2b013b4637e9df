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
-----------------------------------------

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

comp_delay, the comparator delay at 10 mV
-----------------------------------------

The row holds the delay from a step to 10 mV beyond either trip point to Q at 1.0 ns, on the
extracted comparator at every corner. It was missed at the slow corners through three rounds of
schematic work and met in a fourth round on the extraction. What was learnt:

- A hysteretic latch that must flip at its fold within the 10 mV overdrive stays near 1.5 ns at
  slow, whatever stands ahead of it, because the net current at the fold is a small part of the
  stage current. That first cell also had its tail 44 mV out of saturation at slow, because its
  PMOS loads needed a source-gate voltage near 0.8 V.
- Three linear rppd preamplifiers ahead of a last stage with a weak cross-coupled load
  (k = 0.13) keep the positive feedback out of the first 10 mV. The gain of each preamplifier is
  capped by the headroom of the next pair at 1.08 V.
- In a step response at slow (round 2, attempt 17) the three preamplifiers cross zero 0.20,
  0.32 and 0.40 ns after the input, the last stage at 0.50 ns, the single-ended node at 0.80 ns
  and Q at 1.06 ns. The diode capacitance on left and right sets the speed of the last stage.
  No single change of the inverters, the single-ended stage or the feedback resistor gained more
  than 0.02 ns.
- The drawn cell of round 2 added 0.21 ns at slow (0.925 ns on the schematic and 1.138 ns
  extracted, both read again in round 4), through 8 to 13 fF on each of a1p, a1n,
  left, right and middle in a 105 x 56 um cell.
- The comparator drew 372 uA at slow against 637 uA at tt, because the beta multiplier gives a
  current proportional to UT/R. More current alone did not close the row: 1.71 times the source
  current still read 1.00 ns at slow on the extraction, and without its loads scaled it moved
  A1's output common mode down by 0.21 V at slow_hot and put A2's tail 139 mV out of saturation.

Rounds 1 to 3 ran ``signoff sim signoff/juradm.toml comp_step --corner C`` on the schematic
(round 3 through a copy of the configuration pointing at each candidate cell), with
``cmp_headroom`` for the headroom, the least VDS - VDS,sat of any pair or tail in either state
of Q. Delays are in ns on the schematic.

=======  ============================================================================  ====  =======  ========  =======  ========================================================
Attempt  Change                                                                        tt    slow     slow_hot  fast     Result
=======  ============================================================================  ====  =======  ========  =======  ========================================================
1.1      Latch pair 40/1 um, 150 uA tail, cross-coupled ratio 2.2                      1.97  not run  2.46      not run  Pair drain capacitance dominates
1.2      Pair 20/0.3 um, 200 uA tail, ratio 2.3                                        1.17  1.60     1.45      0.99     Kept as the fastest latch
1.3      1.2 with 10 to 20 kOhm between the load nodes, ratio 3 to 4                   1.15  not run  not run   not run  No gain at tt
1.4      1.2 with 10 to 40 uA bleeds, ratios 1.2 to 3.5                                1.27  not run  not run   not run  Slower at equal hysteresis
2.1      Three preamplifiers, last stage k = 0.67 with no bleed, 380 uA                1.39  2.17     1.65      1.19     Off side rises to VDD
2.2      20 uA bleeds on the last stage, k = 0.33                                      1.12  1.63     not run   not run  Last stage gain 0.7
2.3      Last stage 60 uA with 30 uA bleeds, stages 2 and 3 at 100 and 80 uA           0.94  1.31     1.12      0.80     Last pair 108 mV in triode
2.4      2.3 with bleeds on the second and third stage outputs                         1.07  1.49     1.30      0.91     Second pair in triode
2.5      Bleeds on the third stage only, 3.7 kOhm loads, wider first pair              1.03  1.52     1.25      0.87     Third stage gain 1.3
2.6      Top resistors that drop each tail current replace the bleeds                  0.98  1.32     1.16      0.85     559 uA, headroom 11 mV
2.7      2.6 with a 20 kOhm feedback resistor around the first inverter                0.88  1.13     1.06      0.77     608 uA
2.8      2.7 with 7.5 um last-stage diodes and sources                                 0.86  1.11     1.04      0.75     606 uA
2.9      No third preamplifier                                                         0.82  1.14     1.04      not run  Back end slower by what the front end gains
2.10     No second or third preamplifier                                               0.81  1.26     1.09      not run  Last tail out of saturation at slow_hot
2.11     2.9 with the back end scaled by 4/3                                           0.83  1.13     1.04      not run  592 uA
2.12     Hysteresis switches driven by single and middle                               0.97  1.30     1.22      not run  Trip points +11 and -1 mV
2.13     Cross-coupled load k = 0.5                                                    0.97  not run  1.16      not run  Slow run gave no delay
2.14     k = 0.2, then 0.13                                                            0.83  1.09     0.99      not run  A smaller k raises the pole more than it lowers the gain
2.15     k = 0.13, two bleed units a side                                              0.83  1.09     1.01      not run  585 uA
2.16     2.15 with a first stage of 160 uA and 2.8 kOhm loads                          0.80  1.05     0.97      not run  Trip points +17 and -13 mV at slow
2.17     2.16 with 36 uA of hysteresis current, 40 um first pair                       0.82  1.08     0.99      0.71     610 uA, all 30 mismatch samples finish
2.18     2.17 with a first stage of 180 uA and a second of 120 uA                      0.81  1.06     0.97      0.70     1 of 30 samples stopped, not kept
2.19     Mirror-loaded last stage into the first inverter                              0.81  1.04     0.98      not run  Last pair 49 to 202 mV in triode
2.20     2.17 with 6 um, then 5 um, diodes and sources                                 0.80  1.06     0.97      not run  Last pair leaves saturation at 5 um
2.21     6 um diodes, 70 uA last tail, 3.5 um pair                                     0.80  1.04     0.98      not run  Headroom 7 mV
2.22     2.21 with the second stage of 2.18                                            0.79  1.03     0.97      0.69     641 uA
2.23     2.22 with a 4 um third pair, 10 um top resistor, 5.5 um diodes (landed cell)  0.77  1.03     0.95      0.67     637 uA, headroom 10.8 mV
=======  ============================================================================  ====  =======  ========  =======  ========================================================

Steps that gave no gain at slow in round 2 were: a cross-coupled NMOS pair across the third
stage, single-ended ratios of 1.5 to 3, a third or a single inverter, a first pair at L = 0.5 um,
low-density tails at L = 0.5 um, 12% more hysteresis current, an rppd between the last-stage
loads, last tails of 40 to 80 uA, feedback resistors of 12 to 30 kOhm, and other sizes of the
first and second inverters and the mirror.

Round 4 ran on the extraction, which the row names: ``signoff sim signoff/juradm_core.toml
comp_step --corner C --samples 0 -j 1`` after ``make layout``, with ``--schematic`` beside it
to split off the layout's share. Delays are in ns (tt, slow, slow_hot, fast).

.. list-table::
   :header-rows: 1
   :widths: 8 44 20 20 8

   * - Attempt
     - Change
     - Schematic
     - Extracted
     - Result
   * - 4.1
     - The comparator's own VGS/R bias, 0.88 of its tt current at slow; the low-density diode
       and its tails 1.3 times wider, shorter A1 and A2 top resistors, a 15.5 kOhm feedback
       resistor and a 6 um A2 pair. Landed floorplan.
     - 0.670, 0.741, 0.837, 0.558
     - 0.843, 0.940, 1.058, 0.699
     - Missed at slow_hot
   * - 4.2
     - 4.1 drawn in five rows in signal order, with channels shared between neighbouring rows
     - 
     - 0.808, 0.897, 1.013, 0.663
     - Missed at slow_hot
   * - 4.3
     - 4.2 with the supplies, tails and bias nets on Metal5 rails over their rows, out of the
       signal channels, and a 1.0 um track pitch (drawn cell)
     - 0.670, 0.741, 0.837, 0.558
     - 0.779, 0.864, 0.976, 0.638
     - Met at every corner and crossing

With 4.3 the extraction still adds 0.123 ns at slow and 0.139 ns at slow_hot, against a budget
of 0.07 ns, so slow_hot keeps 2.4% under the limit instead of the 10% that the design targets.
The rest of the layout's share is the devices' own Metal1 (about 3 fF between a1p and a1tail
in the first pair, 4.5 fF between left and VDD in the load devices) and the signal straps
across channels of six to nine tracks. A schematic run with 5 fF added to each node at slow
gave 27 ps for a1p and a1n, 28 ps for a2p and a2n and for a3p and a3n, 26 ps for single,
15 ps for middle, 14 ps for left and right and 11 ps for Q and QB, so local wiring of the
preamplifier outputs is the next lever.

The comparator bias held at the cold corner
-------------------------------------------

The beta multiplier gave the comparator 0.58 of its tt current at slow. Each attempt below ran
comp_step and cmp_headroom on the schematic (delays at tt, slow, slow_hot and fast in ns; least
headroom is the least VDS - VDS,sat of any pair or tail in either state of Q).

===============================================================================  ==========================  =========================  ===================================================================================================================================================
Change                                                                           Delay (schematic)           Current, tt and slow (uA)  Result
===============================================================================  ==========================  =========================  ===================================================================================================================================================
Half the current from the beta multiplier, half from VGS/R fed from VBP          0.682, 0.811, 0.857, 0.581  686, 492                   The PTAT half falls to 0.49 at slow. Dropped.
A self-biased VGS/R loop (L = 4 um) with its own start-up feeding VBPC and VBNC  0.649, 0.794, 0.853, 0.551  836, 645                   The sink into VBPC follows the supply. Cascoded.
Cascode on the VBPC sink                                                         0.683, 0.784, 0.854, 0.583  683, 559                   The tails still lose current at 1.08 V. A resistor from VDD to the VGS node added.
Resistor from VDD to the VGS node, 780 um                                        0.692, 0.775, 0.842, 0.615  654, 605                   A3's pair 83 mV in triode at slow_hot, because VBNC ran A3's tail denser than VBN.
A3's tail and the bleeds back on VBN                                             0.692, 0.790, 0.836, 0.611  667, 548                   A2's tail 46 mV out at slow_hot. The low-density diode and its tails widened.
Low-density diode and its tails 1.3 times wider, VGS device at 1 uA/um           0.703, 0.783, 0.850, 0.606  658, 563                   Last pair 19 mV in triode at slow.
VBNC diode and VBPC sink 3.2 um wide, VBNC back on A3 and the bleeds             0.708, 0.764, 0.850, 0.610  651, 631                   A1's output common mode fell to 0.600 V at slow_hot.
Supply resistor 1040 um, A1 top resistor 2.3 um, A2 top resistor 4.5 um          0.710, 0.760, 0.865, 0.600  642, 595                   bias_start read 1.51 us at fast, because the current moved by more than 10% between 1.10 and 1.32 V on the 100 us ramp.
Supply resistor 1750 um, VGS resistor 117 um (kept)                              0.708, 0.768, 0.872, 0.593  648, 577                   Least headroom -2.7 mV at slow (A1 tail, input 80 mV low) and -9.0 mV at fs_cold (last pair, against -19.4 mV before). bias_start 0.21 us at worst.
===============================================================================  ==========================  =========================  ===================================================================================================================================================

At slow_hot the comparator already drew 0.92 of its tt current, so the bias gave nothing
there. Single sizes were then tried on the schematic at slow_hot: an A1 pair of 32 um (0.863 ns,
trip points 2 mV wider), first inverters of 2/4 um (0.864 ns), second inverters of 4/8 um
(0.874 ns), feedback resistors of 18 and 25 um (0.881 and 0.854 ns) and an A3 pair of 3.5 um
(0.834 ns, too little gain) were not kept. A 30 um feedback resistor (0.848 ns) and a 6 um A2
pair with it (0.837 ns) were kept. The schematic target of 0.78 ns was met at slow and missed
at slow_hot by 0.06 ns, and the comparator draws 656 uA at tt.

The comparator floorplan
------------------------

The landed cell carried 9.6 and 10.6 fF on a1p and a1n, 12.8 and 10.3 fF on left and right,
7.8 fF on single and 11.7 fF on middle (``make net-capacitance``, every extracted capacitor on
the net). Each attempt below ran comp_step on the extraction at slow and slow_hot. Attempts 1
to 10 drew the landed schematic, attempts 11 to 23 the schematic of round 4.

================  ================================================================================================================================  =================================  =================================================================
Attempt           Change                                                                                                                            Extracted, slow and slow_hot (ns)  Result
================  ================================================================================================================================  =================================  =================================================================
1                 Five rows in signal order with separate channels                                                                                  1.141                              Every net between two rows still needs a spine. Kept as the base.
2                 Channels shared between neighbouring rows                                                                                         1.106, 1.045                       Kept
3, 4, 5, 8, 10    Track pitch 0.6 um; A2 loads in five segments; inverters in a row of their own; A1 loads in two segments; A2 loads on both sides  1.099 to 1.134                     Reverted
6, 7, 9           Channel clearance 0.3 um; the first inverter between the mirror and its source; diode gates joined to their drains on Metal1      1.092, 1.028                       Kept
11                Track pitch 1.0 um (on the round 4 schematic)                                                                                     0.891, 1.007                       Kept
12, 15, 19 to 22  Track pitch 1.2 um; 1.0 um between units; signal pins on rails; pitch 0.8 um with rails; other rail steps; 0.45 um between units  0.864 to 0.891, 0.975 to 1.008     Reverted
13, 14            VDD, VSS and then the tails on Metal5 rails over their rows instead of channel straps                                             0.881, 0.994                       Kept
16, 17            Rails at staggered heights, straps only where a spine crosses the row                                                             0.870, 0.982                       Kept
18, 23            0.5 um from a pin to another net's spine; the bias nets on rails (drawn cell)                                                     0.864, 0.976                       Kept
================  ================================================================================================================================  =================================  =================================================================

*Cause:* part of each figure is the devices' own Metal1, which no placement of these PCells
removes, and every signal pin still reaches a track through a strap across its channel.

The comparator layout drew off-grid devices at other sizes
----------------------------------------------------------

A scratch copy of the comparator with its tails and pairs 1.8 times wider and its loads 1.8 times
shorter placed and passed LVS but failed DRC with 24 off-grid shapes. A load of 8.33 um split
into three segments made the PCell draw an off-grid body, and units of odd height put their
neighbours off the 5 nm grid.

*Fix:* resistor segments are rounded to 10 nm (the script prints the drawn length), and unit
origins, row bases and turned units are put on the 5 nm grid. The scaled copy then passed drc,
lvs and pex, and the drawn cells were unchanged.

Two layout runs at once broke each other's PCells
-------------------------------------------------

``make layout`` in two work trees at the same time stopped with "No such file or directory:
/tmp/via_stack_code_pre.py". The kit's PCell library writes its preprocessed modules under fixed
names in the temporary folder and deletes them after loading.

*Fix:* the layout script gives each KLayout run its own temporary folder under build/gds.

comp_step rested on ngspice's transient fallback at slow
--------------------------------------------------------

At slow, gmin and source stepping failed on comp_step's operating point, and signoff noted that
it converged only through the transient fallback, which can leave the hysteretic stages
undefined.

*Fix:* the step run starts at the level of the first operating point, moves to the low step at
3 to 5 ns, and steps first at 100 ns, once kickback on VCM (about a 40 ns time constant) has
settled. No corner falls back now. On the landed cell the delays moved by at most 2 ps (0.700,
0.923, 0.849 and 0.614 ns against 0.699, 0.925, 0.851 and 0.612 ns on the schematic) and the
trip points not at all.

The comparator bias start-up fault was not caught
-------------------------------------------------

The planted fault ``cmp_bias_startup`` leaves out the injector of the comparator bias's
start-up. bias_up on a patched copy still gave t_start_us of 0.116, 0.925, 0.159 and 0.085 us
(tt, slow, slow_hot, fast), inside the 1 us of bias_start. The cause is the ``uic`` start of the
held copy, not the supply resistor xrsupply. ``uic`` sets only the nodes listed in ``.ic`` and
puts every other node at 0 V. That state is no solution of the circuit, and the currents that
flow out of it turn the VGS/R loop on. With xrsupply deleted as well, the held copy still
started in 0.26 us at slow and 0.08 us at fs_cold (the commands below, on a copy without both
devices).

*Fix:* bias_up releases the held copy a second time, from its zero-current operating point. The
``.ic`` nodes of both loops (VBN, VBP, casc, drain2 and src, then VBNC, VBPC, follow, vgs, cref and
csink) are held at that state while ngspice solves the operating point, so every other node is
consistent with it, and are released at t = 0. Gmin stepping, source stepping and the transient
fallback are turned off for that run (``optran 1 0 0 0 10u 0``), because each of them leaves the
held state and reports itself only in a note. If plain Newton fails, ``$sim_status`` is set and
``t_start_us`` is withheld. The bench prints both source currents 1 us after release as
``i_zero_ua`` and ``i_zero_cmp_ua``, and withholds ``t_start_us`` when either is under 90% of
the conducting copy's settled current. The ramps and the ``uic`` release of the held copy are
unchanged, and their figures at tt match the run before the change.

The release was checked with ``signoff sim signoff/juradm.toml bias_up --corner C --samples 0
-j 1`` (schematic bias) on the worktree and on a copy patched with the fault. Currents are in uA
at 1 us after release.

================  =========================  =======================  ==========================  ==============================
Corner            Design, OTA / comparator   Design, t_start_us       Fault, comparator           Fault, bias_start
================  =========================  =======================  ==========================  ==============================
tt                9.953 / 9.909              0.116                    1.5e-4                      fails, t_start_us withheld
slow              6.610 / 10.82              0.212                    1.4e-6                      fails, t_start_us withheld
slow_hot          10.23 / 9.579              0.159                    5.4e-4                      fails, t_start_us withheld
fast              9.402 / 10.44              0.085                    4.2e-5                      fails, t_start_us withheld
================  =========================  =======================  ==========================  ==============================

The five crossings (``signoff sim design/crossings.toml bias_up --corner C``) also pass, with
release currents from 6.81 to 13.72 uA (OTA) and 7.94 to 13.93 uA (comparator), and t_start_us
from 0.088 to 0.204 us.

The release costs little CPU time. ngspice on the run.sp of each run folder, timed with
``/usr/bin/time`` two runs at a time on one machine, took 6.60, 6.22, 6.08 and 6.53 s of user
time at tt, slow, slow_hot and fast, against 6.22 s at tt for the deck before the change.

The first attempt solved a plain operating point from nodesets at the zero-current state. With
the fallbacks off, plain Newton from those nodesets did not converge at fast, fast_hot_low,
fast_slowrc or fs_cold with the design (the same ``signoff sim`` commands). With the default
fallbacks, ngspice would reach an answer by a route that the deck cannot see.
Hand runs of the same decks in ngspice, with one injector deleted from the cells, showed two
more limits. Newton did not converge at slow with the fault, and it found the running state of
the beta multiplier with the OTA's injector left out, where the release keeps that loop off
(0.03 nA at tt after 2 us) at eight of the nine corners and crossings. A Newton solution shows
only that a state exists, not that the loop leaves it, so the release replaced it. bias_up on a
copy without the OTA's injector now withholds ``t_start_us`` at tt, through the release (0.046 nA
after 1 us), and at slow, through the ramps (``ramp_end_err_pct = 65.2``).

CI time: shortened records
--------------------------

Each shortened record was set against the landed CI run on the same corners and mismatch
samples (doc/ci_time.rst). The spread is the change of a figure when the print step goes from
100 to 50 ps.

- loop_idle at 1.4 us and a 200 ps print step moved two of four sample offsets by 0.019 to
  0.028 mV, against a spread of 0.024 mV. At 150 ps, 9 of 172 figures over every corner and
  sample still lay outside the spread. Back at 100 ps the short record follows the landed
  trajectory, and every figure moved less than the spread (offset at most 0.012 mV).
- loop_sine at a 200 ps print step stopped at 0.477 us with "Timestep too small" at VIN. It keeps
  100 ps and only its settle was cut.
- power_up at 200 ps moved t_osc_us at fast by one limit-cycle period. At 100 ps on the 3.5 us
  record it equals the landed figure.
- The f0 record of the drawn core measured from 0.5 us moved its duty by 5.7e-05 at slow_hot,
  because the duty still settles until 0.7 us. It now measures from 0.7 us.

The model bench's noise point landed with Q high
------------------------------------------------

The first CI run with the comparator's own bias stopped the model bench at fast: "q_noise_v is
1.32 V, not low". At the noise point, 2 mV below the upper trip point, both states of Q are
stable. gmin stepping failed there, and source stepping reached the state with Q high, where
the hysteresis current unbalances the first stage and the preamplifier gain reads 0.45. Levels
of 2, 4 and 6 mV below the trip point gave Q high, low and high, so moving the level was no fix.
Nodesets on the new bias and the back end alone also failed, at tt as well.

*Fix:* the comparator deck allows 1000 iterations in the first Newton run of each operating
point (``itl1``). It then converges from the nodesets, with Q low, at the four corners
(``signoff sim signoff/juradm.toml model --corner C``). The bench still refuses any operating
point with Q high.

CI time: 0.77 of the landed run
-------------------------------

With the shortened records and the new comparator, the CI run of bf57fca took 111.2 CPU-minutes
of simulation against 143.6 for the landed run of 8c0aac5, both read from their run folders by
doc/ci_time.py on this machine in one session, so 0.77 where 0.60 was sought. loop_idle fell from
81.9 to 41.7 CPU-minutes. The comparator with its own bias made each loop run about a quarter
slower than the same records on the landed design (0.51 of the landed loop_idle time here,
against 0.40 measured at tt on the landed design), and its comp_step deck, which now waits
100 ns for VCM to settle and runs a slower comparator, went from 11.4 to 18.4 CPU-minutes.
loop_sine went from 15.0 to 19.1. Levers not yet taken: a loop_idle record of 1.2 us (the
landed raw files cut there keep every figure within half the spread), the slow ramp of comp_step
over the span of the trip points only, and initial conditions on the bias nets that shorten
the settle of the loop benches.

comp_step stopped on some mismatch samples
------------------------------------------

With the new comparator, 1 or 2 of 30 mismatch samples of comp_step at tt stopped with
"timestep too small" at node inp, always on the slow ramp as Q flipped. The same sample ran
to the end with a step limit of 1 ns, a smaller print step or a tighter abstol, so the stop
was numerical.

*Fix:* the slow ramp runs with a 1 ns step limit instead of 2 ns. All 30 samples of the final
cell now finish (``signoff sim signoff/juradm.toml comp_step --corner tt --samples 30 -j 3``),
and the worst sample gives ``delay_ns = 0.901``.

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

The nominal offset of -1.8 mV
-----------------------------

With no mismatch, loop_idle read -1.72 to -2.07 mV at zero input over the corners (CI bf57fca).
The datasheet's section "Systematic offset" gives the terms and their sources. Each attempt
below ran ``signoff sim signoff/juradm.toml BENCH --corner C --samples 0 -j 1 --out
build/sim-NAME`` on a copy of the project with the change, after ``make layout``. The follower
error is that of ota_headroom on the schematic, and the phase margin that of ota_loop on the
extraction, which gave 78.0 and 69.2 degrees at tt and fast before the change.

=======  =====================================================================  =============================  ==========================  ===============================================================
Attempt  Change                                                                 Follower error, mV (tt, fast)  Margin, degrees (tt, fast)  Result
=======  =====================================================================  =============================  ==========================  ===============================================================
1        Drive 44 um, then 48 um, in place of 40 um                             -0.27, -0.15, then 0.13, 0.12  not run                     The table's 46 um lies between them
2        Drive 46 um                                                            -0.06, -0.01                   77.5, 68.3                  Loop offset -0.43 mV at tt, margin lost at every corner
3        2 with a nulling resistor of 11, 12, 14 or 15 um in place of 13 um     as 2                           75.4 to 77.6, 65.1 to 68.5  13 um stays the best
4        2 with the sink at 55 um and the drive at 51 um                        -0.05, -0.01                   78.6, 68.8                  Fast still short, 11 uA more
5        2 with the sink at 60 um and the drive at 56 um                        -0.03, 0.00                    79.1, 69.3                  23 uA more, over the power budget
6        2 with Cc 15.2 um square                                               as 2                           78.7, 69.6                  Kept, 84.0 and 85.4 at slow and slow_hot
7        2 with Cc 15.4 um square                                               as 2                           79.9, 70.8                  Gain-bandwidth 1.4% below 6, not needed
8        6 with OUT from FB through a copy of the feedback inverter (2/5.5 um)  as 2                           not run                     Path term -0.24 mV at tt, OUT falls 5.7 ps slower than it rises
9        8 with an OUT inverter of 1/2.75 um                                    as 2                           not run                     Path term -0.42 mV at tt
10       8 with an OUT inverter of 2/4 um, the table row                        as 2                           78.7, 69.6                  Kept, offset 0.00 mV at tt
=======  =====================================================================  =============================  ==========================  ===============================================================

ota_loop and the model decks lost their operating point at slow
---------------------------------------------------------------

Once OUT followed FB, ota_loop at slow stopped with "Transient op failed, timestep too small"
(trouble with node vbn), and so did the model bench: first its comparator deck in the slow
ramp as Q fell, then its integrator deck in the operating point. The nodesets put Q low but
left QB, FB and OUT to the solver.

*Fix:* every deck that holds the driver in an operating point also sets QB high, FB low and
OUT high in its nodesets. ota_loop then gave 84.0 degrees at slow and the model bench
f0_err_pct = 2.19 at slow (``signoff sim signoff/juradm.toml model --corner slow``).

The comparator's margin at slow_hot
-----------------------------------

At 7efd8a9 the extracted comparator read 0.976 ns at slow_hot against 0.837 ns on the schematic,
so the layout added 0.139 ns where 0.07 ns was budgeted. Ten mismatch samples there gave 0.948
to 1.000 ns (sigma 17.4 ps). The design target is 0.90 ns nominal on the extraction at every
locked corner, with every one of 30 mismatch samples at slow_hot at most 1.0 ns. Each attempt
below ran ``make layout && signoff sim signoff/juradm.toml comp_step --corner slow_hot --samples
0 -j 1`` on the extraction, and the same with ``--schematic`` where the schematic changed.
Delays are the worse edge in ns, with the other edge in parentheses.

.. list-table::
   :header-rows: 1
   :widths: 8 46 14 14 18

   * - Attempt
     - Change
     - Schematic
     - Extracted
     - Result
   * - 5.0
     - The drawn cell of 7efd8a9
     - 0.837 (0.793)
     - 0.976 (0.914)
     - Base
   * - 5.1
     - The fourth row turned so that left and right reach only the channel below it, and
       single and mirror only the channel above. Each cross-coupled device and the mirror's
       output device share the gate bar of their diode on Metal1, so their gates need no
       strap. The single end of the feedback resistor turned toward that row.
     - 0.837
     - 0.963 (0.902)
     - Kept. mirror 6.1 to 3.5 fF, left 10.4 to 8.9 fF, middle 7.7 to 6.4 fF, Q 6.6 to 7.3 fF
   * - 5.2
     - Preamplifier loads 0.5 um wide at about half the length, same resistance
     - 0.826 (0.782)
     - 0.953 (0.894)
     - Kept
   * - 5.3
     - Mirror output device 1.4 times the diode instead of 1.2, NMOS of the second inverter
       4.5 um on two fingers instead of 3 um on one
     - 0.807 (0.805)
     - 0.941 (0.927)
     - Kept. The falling edge of Q was the slower one
   * - 5.4
     - The tracks next to their row given to single, mirror, a2p and a2n
     - not run
     - 0.941 (0.927)
     - Kept. A2 and single faster, Q slower
   * - 5.5
     - Two fingers on every inverter device
     - not run
     - 0.944 (0.932)
     - Reverted
   * - 5.6
     - The VSS, VDD and a2tail spines placed beside the fourth row's wells, and the
       cross-coupled devices' sources on the Metal5 rail. The supply tracks along the
       channels next to the fourth row shrink to a stub at the VDD spine.
     - not run
     - 0.933 (0.916)
     - Kept. The channels below and above the third row from 6 to 5 and from 9 to 7 tracks
   * - 5.7
     - Metal1 and contacts of the first pair's drain strips over the lower 4 um of each
       10 um finger only
     - not run
     - 0.923 (0.907)
     - Kept. a1p to a1tail 3.0 to 1.6 fF
   * - 5.8
     - Second inverter 6/5 um
     - 0.816 (0.802)
     - 0.919 (0.919)
     - Kept
   * - 5.9
     - Load lengths set so that each narrow load gives the 1 um one's value at the fast
       corner (5.15, 7.41 and 8.94 um)
     - 0.815 (0.802)
     - 0.918 (0.918)
     - Kept
   * - 5.10
     - Hysteresis current of three low-density units, 30 uA instead of 36 uA. The hysteresis
       at slow_hot falls from 26.7 to 23.4 mV, and loop_idle gave f0 = 26.8 and 55.0 MHz at
       slow_hot and fast, against 24.6 and 51.1 MHz
     - not run
     - 0.905 (0.897)
     - Kept. 0.739, 0.841 and 0.627 ns at tt, slow and fast
   * - 5.11
     - 5.10 with the driver of the nominal offset fix, whose output inverter hangs on FB,
       so Q drives one inverter less
     - 0.781 (0.770)
     - 0.886 (0.886)
     - Final cell. 0.727, 0.827 and 0.618 ns at tt, slow and fast

Steps that were tried and not kept: drain strips of 2.5 um on the first pair (0.917 ns), the A2
loads beside the A2 pair (the router then put a3p, a3n, a3tail and VSS back into the channels
beside the third row), and mirror ratios of 1.44 and 1.52 (at most 1.5 ps better) or 1.6 (8 ps
worse). Two layout runs stopped with "the straps of ... cross in a shared channel" where a
resized row moved a pin under another net's pin, and a small gap in that row cleared it.

The Metal1 cut on the first pair leaves the silicided drain to carry the current over the upper
6 um of each finger. Neither the capacitance-only extraction nor the device model, whose drain
sheet resistance is zero, includes that resistance. A schematic run at slow_hot with 100 Ohm in
series with each drain of the first pair, more than the silicided strip can add over 6 um, read
0.785 ns against 0.781 ns without it (cell 5.11, ``signoff sim signoff/juradm.toml comp_step
--corner slow_hot --schematic`` on a copy with the two resistors), so the cut keeps its gain.

Cell 5.9 read as follows (``signoff sim signoff/juradm.toml comp_step --corner C``, and
``signoff sim design/crossings.toml comp_step --corner C`` for the crossings).

=================  ===================  =====================  ====================
Corner             Schematic (ns)       Extracted (ns)         Extracted at 7efd8a9
=================  ===================  =====================  ====================
tt                 0.670                0.751                  0.779
slow               0.757                0.849                  0.864
slow_hot           0.815                0.918                  0.976
fast               0.572                0.637                  0.638
slow_cold_fastrc   not run              0.752                  0.776
fast_hot_low       not run              0.772                  0.811
fast_slowrc        not run              0.734                  0.735
sf_cold            not run              0.808                  0.810
fs_cold            not run              0.828                  0.842
=================  ===================  =====================  ====================

Over mismatch (``--samples 30 -j 4``, fixed seeds) cell 5.9 gave 0.910 to 0.958 ns at
slow_hot (sigma 10.7 ps, mean 0.929 ns), of which the first ten samples gave 0.910 to 0.940 ns
(sigma 10.2 ps), and 0.739 to 0.780 ns at tt (sigma 9.4 ps). At slow_hot the rising and the
falling step alone spread with sigma 13.5 and 10.9 ps. The comparator draws 658 uA at tt, and
loop_idle gave 1.061 mW at tt with f0 of 35.2, 24.6 and 51.1 MHz at tt, slow_hot and fast. The
least headroom of any pair or tail (cmp_headroom on the schematic) is 29.9, -2.7, 10.6 and -11.9
mV at tt, slow, slow_hot and fast, against 28.1, -2.7, 10.6 and -12.8 mV on the landed page.

Cell 5.9 missed the target with 0.918 ns at slow_hot. The layout still added 0.103 ns there
against 0.07 ns budgeted. Removing the wire capacitors of one node pair from the extracted
netlist of 5.7 (``signoff sim`` run folder, ngspice on an edited copy of cells.spice) gave 39 ps
for single and mirror, 34 ps for a2p and a2n, 33 ps for a1p and a1n, 28 ps for left and right,
27 ps for middle, 24 ps for Q and QB and 18 ps for a3p and a3n. What is left is spread over
every signal net, and each further routing step gained 1 to 3 ps. Current buys little at fixed
hysteresis. In the edited netlists of 5.1 and 5.4, 10% more tail current gave 5 ps in A2 and 4.5
ps in the last stage, and 25% more bleed current gave 10 ps for 23 uA more supply current at
slow_hot, which would also take headroom from the last pair because the diodes then need more
source-gate voltage. 10% more A1 current gave 28 ps, but mostly because the hysteresis fell from
26.7 to 24.2 mV, and 17% less hysteresis current alone gave 39 ps at 20.7 mV of hysteresis. The
delay follows the hysteresis closely, because every step starts 10 mV beyond the other trip
point and each stage first comes back from a swing that grows with the hysteresis.

*Fix:* attempts 5.10 and 5.11, the smaller hysteresis current and the driver that takes OUT from
FB. The final cell reads 0.727, 0.827, 0.886 and 0.618 ns on the extraction (tt, slow, slow_hot,
fast) and 0.71 to 0.80 ns at the five crossings. Over the same 30 draws it gives 0.714 to 0.743 ns
at tt and 0.882 to 0.925 ns at slow_hot (sigma 7.4 and 8.6 ps), all in CI db3218e. f0 rose to
38.1, 32.1, 26.8 and 54.9 MHz, inside its 10% margins at slow_hot and fast, and power at tt is
1.057 mW. The layout adds 0.105 ns at slow_hot, still above the 0.07 ns budget.

cmp_headroom found no operating point with Q high at slow
----------------------------------------------------------

With the skewed inverters and the 1.4 mirror together, the second operating point of
cmp_headroom at slow (input 80 mV above VCM) failed in gmin and source stepping and in the
transient fallback. Each change alone converged, so the failure was numerical. Its figures were
left empty, and the bench printed a least headroom that came from the state with Q low only.

*Fix:* the bench reaches the state with Q high by a step of the input in a 300 ns transient that
starts from the first operating point, and reads every figure at its end. At tt, slow_hot and
fast, where the operating point still converges, the two agree within 0.1 mV on the final cell,
and all four locked corners now give both states (``signoff sim signoff/juradm.toml
cmp_headroom --corner C --schematic``).

comp_step stopped on mismatch samples at slow_hot and tt
--------------------------------------------------------

The first CI run with the slow_hot samples (``make ci-time`` on dfdef66) failed, because sample 18
of comp_step at slow_hot stopped with "timestep too small" at node inp, 2.58 us into the slow
ramp, as Q fell at the lower trip point. Rerun from its run folder, the sample ran to the end
with every step limit from 0.25 to 2 ns other than the deck's 0.5 ns, and with a tighter abstol,
trtol or vntol. Each deck-wide change then stopped another draw at the same place in the ramp:
a 1e-13 abstol stopped sample 6 at tt, a 1 TOhm rshunt on every node sample 10 at tt, and the KLU
solver sample 3 at tt. A larger Newton limit per time point (itl4 = 100) stopped all three. The
step size falls to 6e-22 s without convergence, so the stop lies in a device evaluation at that
bias and not in the step control, and no cause was found.

*Fix:* the slow ramp runs with a 1 ns step limit. The 30 samples at tt and at slow_hot, the four
corners and the five crossings then ran to the end (``signoff sim signoff/juradm.toml comp_step
--corner C --samples 30 -j 2``, ``signoff sim design/crossings.toml comp_step --corner C``), with
the same delays as the other passing variants to 0.1 ps. A step limit of 0.4 ns was not run to
the end. The deck's comment asks for the same rerun after any change of the cell or the deck,
because another draw may stop at another step limit.

CI time: 0.82 of the landed run with the slow_hot samples
---------------------------------------------------------

The first whole CI of the comparator with its margin at slow_hot (2c2ade6, ``make ci-time``
conditions: a clean clone with an empty HOME, right after the landed run of 8c0aac5 on the same
machine) took 110.8 CPU-minutes against 134.4, so 0.82 where at most 0.80 is allowed. The 30
comp_step samples at slow_hot added 12 CPU-minutes, and loop_sine and power_up rose by 3.5 and
2.7 CPU-minutes, because f0 at tt rose from 35.0 to 38.1 MHz with the smaller hysteresis, so each
record holds more edges.

=======  ============================================================================  ===============================================================
Attempt  Change                                                                        Result
=======  ============================================================================  ===============================================================
1        comp_step's step run with a 50 ps or 100 ps step limit instead of 20 ps,      A run took 30 to 50% less CPU time, but the step delays read up
         from its run folders at the four corners                                      to 3 ps and the ramp delays up to 33 ps shorter. Not kept.
2        loop_idle record of 1.2 us instead of 1.4 us, measured from 0.8 us            f0 within 0.001 MHz and offsets within 0.009 mV at the corners,
                                                                                       offset sigma 2.6766 against 2.6767 mV, each sample within
                                                                                       0.005 mV. Replaced by 3.
3        loop_idle record of 1.1 us, measured from 0.7 us                              f0 within 0.003 MHz and offsets within 0.011 mV at the corners,
                                                                                       offset sigma 2.6767 mV, each sample within 0.011 mV. Kept.
=======  ============================================================================  ===============================================================

Each attempt on loop_idle ran ``signoff sim signoff/juradm.toml loop_idle --corner C --samples 0``
at the four corners and ``--corner tt --samples 30``, set against the CI run of 2c2ade6. The
figure that the new run gives is on the page "CI time".

The pair's benches started with their capacitors empty
------------------------------------------------------

The first iq_tone started from rest (``uic``) as loop_sine does, with VDD, both VCM nets, X and
VINT set by ``.ic``. The first regular edge of OUTI came only at 118 ns. VDD at the pair fell to
0 V and rang up to 1.36 V within 0.5 ns, and VINT of I ran to 1.16 V and took 100 ns to come
back from the rail. Adding the running levels of every bias net to the ``.ic`` lines changed
nothing. The kit's cap_cmim is a 55 mOhm resistor in series with the capacitor, and ``uic`` puts
the inner node between them at 0 V. So every cap_cmim (Cint, the OTA's Cc, the VCM capacitors and
the decoupling) started discharged, whatever the ``.ic`` lines set on its outer net. loop_idle,
loop_sine and power_up start the same way and were not changed here.

*Fix:* iq_tone and iq_idle solve an operating point without ``uic``, with X held at VCM and VINT
held 40 mV beyond a trip point in each channel, and with nodesets on the four bias lines. Each
comparator then starts decided and each loop starts at the first edge of its limit cycle. The
first edges come at 9 to 38 ns, and from the first period on, the periods follow the input. At
tt and slow_hot the operating point is reached by source stepping after gmin stepping fails.

iq_tone over its CPU budget
---------------------------

iq_tone must stay under 8 CPU-minutes a run at tt and at slow_hot. Its record is five tone periods
after the reconstruction filter has settled. The pair costs 2.7 times a single channel per
simulated microsecond. loop_sine took 4.93 minutes for 6.6 us at tt in the same session (0.75
min/us, 3.8 ms a time point), and the pair took 2.08 min/us (8.6 ms a time point, with 18% more
time points from the edges of both channels). Each attempt was run with ``signoff sim`` on a
configuration that includes signoff/juradm.toml and adds the trial deck, and CPU time is the
span from the birth of run.log to its last change.

=======  ============================================================================  ===============================================================
Attempt  Change                                                                        Result
=======  ============================================================================  ===============================================================
1        The deck of loop_sine doubled: ``uic`` start, the default sparse solver,      19.6 CPU-min for 7 us at tt (2.8 min/us), and the loops
         100 ps print step                                                             steady only from 0.3 us.
2        Start from the operating point (previous entry) and ``.options klu``          12.9 CPU-min for 6.2 us at tt, 10.5 at slow_hot. Over 0.3 us
                                                                                       the factor time fell from 24.6 to 1.7 s, and the device
                                                                                       evaluation (32 of 36 s) is what is left. The edges moved at
                                                                                       most 13 ps in 1 us against the sparse solver. Kept.
3        Step limit of 150 ps and 200 ps, print step still 100 ps                      150 ps saved 9% (110 s against 121 s for 1 us at tt), but the
                                                                                       edges drifted by up to 0.42 ns in 1 us, 0.04% of f0. 200 ps
                                                                                       stopped at 0.72 us with "Timestep too small" at node package.
                                                                                       Not kept.
4        The filter settles for 1.0 us instead of loop_sine's 1.5 us, record 6.05 us   12.35 CPU-min at tt, 10.2 at slow_hot (run below). Kept, and
                                                                                       the target is still missed.
5        Three tone periods instead of five, record 4.05 us. The same trajectory, so   7.65 CPU-min at tt (``signoff sim signoff/juradm.toml iq_tone
         the 6.05 us records of attempt 4 read over three periods give the figures     --corner tt``, two other simulations beside it). SNDR 71.72 and
         of the new deck: SNDR -0.8 to -1.6 dB against five periods, irr_db 87.7 dB    74.05 dB, irr_db 87.74 dB, as read from the long record. Kept,
         at tt and 90.5 dB at slow_hot                                                 and the target is met.
=======  ============================================================================  ===============================================================

In CI 2f1df48, on a clean clone with the machine to itself, iq_tone took 6.9 CPU-min at tt and
5.8 at slow_hot (page "CI time").

The settling time came from the 6.2 us records of attempt 2, with the window held at 1.15 us
and the filter started earlier by the settle given. The SNDR moves by less than 0.5 dB from 1.0
to 1.15 us, more than 24 dB above the row.

===========  ======  ======  ======  ======  ======  =======
SNDR (dB)    0.6 us  0.7 us  0.8 us  0.9 us  1.0 us  1.15 us
===========  ======  ======  ======  ======  ======  =======
tt, I        68.75   68.69   71.81   71.60   72.69   73.15
tt, Q        62.98   65.83   74.13   74.93   75.54   75.74
slow_hot, I  58.26   63.52   70.24   70.57   70.40   70.66
slow_hot, Q  62.01   66.95   67.96   70.20   72.33   72.00
===========  ======  ======  ======  ======  ======  =======

A deck-wide ``reltol=1e-3`` cut the iterations by a
third but the time by only 15% over 0.3 us at tt, and it loosens the project's own setting, so it
was not kept. The runs of the final decks were ``signoff sim signoff/juradm.toml iq_tone --corner
C --samples 0 -j 1`` at tt and slow_hot and the same for iq_idle at tt. iq_idle took 6.25
CPU-min for its 2.6 us record. The same three runs repeated on the committed decks gave the same
figures in 10.70, 8.77 and 5.00 CPU-min, again three at once, so a run's CPU time varies by
about 15% between runs.

CI time: loop_idle from its running state
-----------------------------------------

loop_idle started from rest with ``uic``, was steady only from 0.6 us, and measured 0.7 to
1.1 us. It runs 34 times in CI, 30 of them mismatch samples at tt. It now solves an operating
point with X held at VCM, VINT 10 mV above VCM and Q held low, with nodesets on the four bias
lines and KLU, and measures the whole periods from 0.25 to 0.68 us. The post script refuses a
run whose log shows the transient fallback or a skipped operating point, whose Q starts between
the rails, or whose first edge comes after 0.1 us. Each attempt ran by hand in ngspice on the
run.sp of a ``signoff sim`` run folder. The kept deck ran as ``signoff sim signoff/juradm.toml
loop_idle --corner C --samples 0 -j 1`` at the four corners and ``--corner tt --samples 30 -j
3``, beside the same runs of the deck before the change in one session.

=======  ============================================================================  ===============================================================
Attempt  Change                                                                        Result
=======  ============================================================================  ===============================================================
1        The start of the pair benches: VINT 40 mV above VCM, Q free                   At slow, gmin and source stepping failed and the transient
                                                                                       fallback stopped with "Transient op failed". With KLU it failed
                                                                                       the same way at tt. Not kept.
2        VINT 40 mV below VCM, beyond the lower trip point at every corner             Converged at the four corners with either solver. The first half
                                                                                       period pulled VCM by 0.41 mV at tt, and X followed it until
                                                                                       about 0.35 us. Measured from 0.2 us, offset_mv moved by up to
                                                                                       0.019 mV at slow. A window that starts once X has settled would
                                                                                       cost about 0.8 of the old run. Not kept.
3        2 with ``.options klu``                                                       A 0.63 us run took 27.0 s against 30.0 s at tt, three runs at a
                                                                                       time. Kept.
4        VINT 10 mV above VCM, inside the hysteresis, with Q and QB held by ``.ic``    VCM pulled by 0.04 mV at tt. Measured from 0.15 to 0.58 us, the
                                                                                       OTA term of mismatch sample 26 read 0.0065 mV above its value
                                                                                       over 0.7 to 1.1 us. Not kept.
5        4 measured from 0.25 to 0.68 us, 11 whole periods at slow_hot                 Kept. Figures below.
=======  ============================================================================  ===============================================================

The spread of a figure is the largest change among runs of the old deck at a 50 ps print step,
with KLU and over 1.6 to 2.0 us of a 2 us record, and among 0.43 us windows of a 1.1 us run of
the new deck that start between 0.25 and 0.67 us. The offset read over one window carries a
ripple of its own, so the last term sets most spreads of offset_mv (0.009 to 0.041 mV over the
corners, 0.020 mV for sample 5). The old deck's OTA term was still settling at slow and
slow_hot, where its own later window moved it by -0.0057 and -0.0074 mV. Every change in the
table lies within its spread. The comparator, OTA and RC are extracted, and the bias and driver
come from their schematics. Offsets and terms are in mV.

==========  =========================  =====================  =====================  =======================  =======================
Corner      f0 (MHz), old / new        offset, old / new      OTA term, old / new    FB term, old / new       path term, old / new
==========  =========================  =====================  =====================  =======================  =======================
tt          38.0834 / 38.0832          -0.0271 / -0.0289      -0.1587 / -0.1591      0.1164 / 0.1154          0.0220 / 0.0208
slow        32.0794 / 32.0740          -0.4976 / -0.5016      -0.7761 / -0.7817      0.2102 / 0.2139          0.0710 / 0.0673
slow_hot    26.7928 / 26.7936          -0.1148 / -0.1169      -0.3334 / -0.3398      0.1526 / 0.1531          0.0724 / 0.0745
fast        54.8989 / 54.8965          -0.3403 / -0.3400      -0.0822 / -0.0821      -0.2304 / -0.2315        -0.0187 / -0.0186
==========  =========================  =====================  =====================  =======================  =======================

power_mw moved by at most 4e-6 mW (1.05702 mW at tt). Over the 30 samples, offset_sigma went
from 2.6767 to 2.6774 mV, and every operating point converged by dynamic gmin stepping. Each
sample's offset moved by at most 0.0132 mV (sample 5) and its OTA term by at most 0.0019 mV
(sample 6, -0.0005 mV on average). Spreads were measured for samples 5, 14, 26 and 30 only, and
the offsets of all four lie within theirs.

CPU time is the span from the birth of run.log to its last change. The 30 samples took 792 s
against 1235 s (0.64), and the corners 25, 23, 22 and 29 s against 39, 44, 41 and 52 s (tt,
slow, slow_hot, fast), so the 34 runs of CI take 891 s against 1411 s (0.63). The operating
point takes 0.65 s of a run. Three samples run with the old and the new deck side by side gave
0.70, 0.63 and 0.63, so the saving is a little over a third, and separate runs spread by a few
percent.

``make dc-sweep`` runs the same deck. At dc = 0.75 and -0.75 of full scale the first edge came
in time and the figures read 16.33 and 16.69 MHz, with duties of 0.8768 and 0.1232. At the five
crossings (``signoff sim design/crossings.toml loop_idle --corner C``) every operating point
converged without the fallback, and the offsets lie within 0.004 mV of the page "Crossings".

The pair's coupling fault passes iq_idle
----------------------------------------

The planted fault ``pair_coupling`` leaves out channel Q's VCM divider and its capacitors and
feeds channel Q from VCMI, so both channels share one divider and VCMQ is VCMI. The patch gives
channel Q a copy of juradm whose bias is juradm_bias without the divider. It must fail iq_idle,
and it does not. Each figure stays inside its row, although every one of them moves toward it.

=================================  ===========  ==========  ==========
iq_idle at tt                      Design       Fault       Row
=================================  ===========  ==========  ==========
f0 of I and Q before the step      38.062,      38.192,
(MHz)                              38.026       38.229
f0 of I and Q after the step       36.420,      36.428,
(MHz)                              38.062       38.067
pull                               0.022        0.090       at most 0.1
crosstalk (dBFS)                   -82.7        -74.7       at most -60
largest spur of OUTQ (dBFS)        -84.1        -71.8       at most -60
=================================  ===========  ==========  ==========

The design column comes from ``signoff sim signoff/juradm.toml iq_idle --corner tt --samples 0
-j 1`` on fb652f3, and the fault column from the same command in a copy of the tree patched with
the fault. ``signoff run`` of a scratch configuration that holds only iq_idle, its three rows
and this fault (``--only faults``) ran the patched copy and passed iq_pull there, so the fault
check fails.

The coupling is weak because both channels already share VDD, and VCM follows VDD/2 at high
frequency through the divider's capacitor to each rail. A copy of iq_idle that also saves VDD
and both VCM nets (the same command on a build copy of the deck, design and fault) shows it.
After the step VDD ripples by 9.9 mV peak to peak through the package model in both, and VCMI
by 5.2 mV in the design and 5.5 mV with the fault. The part of VCMI that does not follow VDD/2,
the comparators' kickback, grows from 2.0 to 3.6 mV peak to peak with the fault, and the mean of
VCMI stays at 599.56 mV, because no channel draws DC current from VCM. The duty of Q therefore
hardly moves. Before the step the two identical channels run 0.13 to 0.20 MHz faster with the
shared VCM, and Q falls back to its own f0 once I has stepped away, which the pull row reads as
0.09 of the detuning.

Runs that take the capacitors away confirm the cause. Each is ``signoff sim signoff/juradm.toml
iq_idle --corner tt --samples 0 -j 1`` in a copy of eccec6c whose juradm_bias has its two VCM
capacitors shrunk from 36.5 um to 2 um square (about 6 fF each), one copy with the fault patched
in and one without. The copies are diagnostics and change nothing in the project.

====================================  ===========  ==========
iq_idle at tt, 2 um VCM capacitors    Design       Fault
====================================  ===========  ==========
f0 of I and Q before the step (MHz)   37.787,      38.337,
                                      37.757       38.337
f0 of I and Q after the step (MHz)    36.107,      36.170,
                                      37.786       36.173
pull                                  0.017        0.999
crosstalk (dBFS)                      -104.2       -83.5
====================================  ===========  ==========

With the shared divider and no capacitors to hold it, Q locks to I before and after the step.
There is then no beat, so the bench's post script stops ("0.01 beat periods of 0.003 MHz, 3
needed"), iq_pull gives no value and the row would fail. The design column is the bench's own
output, and the fault column was read from its raw file with the functions of juradm/iq.py over
the whole record after the step. The design
with the same small capacitors stays unlocked. The runs took 263 and 247 CPU-s. Removing the
capacitors outright instead left the patched copy with no operating point (gmin and source
stepping failed), while the design without them ran with a pull of 0.020.

The fault stays in the configuration on iq_pull and is a listed miss in signoff/pending. The
design is not changed to catch it. The other slip of the plan, the decoupling left out, was not
put in its place.

iq_tone found no operating point at 0.9 of full scale
-----------------------------------------------------

``make iq-records`` runs iq_tone at tt at five input levels. At a peak of 0.9 of full scale
(``signoff sim signoff/juradm.toml iq_tone --corner tt --at amplitude=0.9``) the operating point
failed. Gmin stepping and source stepping failed, and the transient fallback stopped with
"timestep too small" and every node voltage not a number. The bench solves its operating point at
the cosine's peak on I, so VINI sits at 1.14 V there while X is held at VCM and VINT 40 mV above
its trip point. The runs at 0.1, 0.25, 0.5 and 0.71 of full scale and the ten mismatch samples
at -6 dBFS finished. The bench was not changed, and the page "I/Q pair records" lists the level
as failed.

bias_up drifts at the end of its ramps under mismatch
-----------------------------------------------------

``signoff sim signoff/juradm.toml bias_up --corner tt --samples 2`` read ramp_end_err_pct of 11
to 17%, over the 10% of the project row bias_ramp_end, which runs without mismatch and reads
well inside it. Nothing judges the samples, and the cause was not looked into. It stays open.

The comparator's tail row left N+Activ beyond the latch-up limit
----------------------------------------------------------------

The kit's rule LU.b holds every part of N+Activ outside NWell within 20 um of a substrate tie
(SG13G2 Layout Rules, 7.2 Latch-up). The comparator's bottom row had ties only at its ends and
beside xa3tail, so the far ends of the 13 um fingers of xa1tail and of xa2tail lay up to 26.0 um
from the nearest tie. The sign-off's drc runs the kit's KLayout deck, which flags an N+Activ
shape only when no part of it reaches a tie grown by 20 um, and each finger's near end reached
one, so the drc passed.

*Fix:* a ptap1 between xa1tail and xa2tail, which brings the worst part of the cell to 18.7 um.
``make latchup`` (layout/latchup.py) grows every tie by a disc inscribed in the 20 um circle and
fails on any part of N+Activ left over, and ``make signoff`` runs it after ``make layout``. On the
layout without the new tie it reports two parts (26.0 um at the worst).
