juradm datasheet
================

juradm is an asynchronous delta modulator for one I or Q channel of a low-IF receiver in IHP
SG13G2. It turns a baseband voltage into one clockless bit whose duty cycle follows the input.
A low-pass filter of the bit stream (analog, or digital after a time-to-digital stage)
recovers the signal. All devices are sg13_lv MOS, rppd resistors and cap_cmim capacitors.

Operation
---------

The input current through Rin and the feedback current through Rfb sum on the virtual ground
X, which the OTA holds at VCM = VDD/2, and charge the integrating capacitor Cint. The
comparator switches Q high once the integrator output VINT has risen to VCM + h and low once
it has fallen to VCM - h. The feedback inverter drives FB = Q rail to rail, so the loop
oscillates between the two thresholds. OUT is the complement of FB and is high for a time α
in each period T:

.. math::

   \frac{2\alpha}{T} - 1 = \frac{R_{fb}}{R_{in}} \cdot \frac{V_{IN} - V_{CM}}{V_{DD}/2}

With Rin = Rfb, full scale is VDD/2 peak (0.6 V at 1.2 V), and -6 dBFS is 0.3 V peak. Because
FB swings between the rails, the supply is the reference, and full scale is ratiometric to
VDD. At zero input the loop idles at

.. math::

   T_0 = \frac{8 h R_{fb} C_{int}}{V_{DD}} + 4 t_d

where td is the loop delay (comparator, driver and integrator lag). The instantaneous
frequency falls as f0 (1 - x²) with the input x as a fraction of full scale, so at -6 dBFS the
lowest limit cycle is 0.75 f0. The reconstruction filter must be flat to 4 MHz and well down
at that frequency. The measurements below use an 8th-order Butterworth filter at 6 MHz, which
is 64 dB down at 15 MHz.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Function
   * - VIN
     - input
     - Baseband input, centred on VDD/2. Full scale is VDD/2 peak. The input sees Rin
       (60 kOhm) to a virtual ground.
   * - OUT
     - output
     - One-bit output, rail to rail, sized to drive one standard-cell input (sg13g2_buf_1).
   * - VCM
     - output
     - VDD/2 from an rppd divider with cap_cmim to both rails. It can set the common mode of
       the stage ahead and must carry no DC load.
   * - VDD
     - supply
     - 1.08 to 1.32 V.
   * - VSS
     - supply
     - Ground.

There is no enable, trim or clock.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Passives
   * - tt
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - slow
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - slow_hot
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - fast
     - ff
     - 1.32 V
     - -40 C
     - bcs

Performance
-----------

The figures below come from ``.ci/run`` on a clean clone at commit a780334, which ran
``signoff run`` on signoff/juradm.toml and signoff/juradm_core.toml. "Extracted" means that
juradm_cmp, juradm_ota and juradm_rc were simulated from the extraction of their layouts, with
the bias and driver as schematics with estimated wire loads. The offset sigma and the
comparator's mismatch figure come from 30 fixed-seed mismatch samples at tt. An empty cell was
not simulated at that corner. No figure here comes from the model, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 30 7 10 9 9 9 9 17

   * - Figure
     - Unit
     - View
     - tt
     - slow
     - slow_hot
     - fast
     - Limit
   * - Idle limit cycle f0
     - MHz
     - extracted
     - 35.8
     - 31.8
     - 24.8
     - 52.9
     - 20 to 70
   * - Systematic offset at zero input
     - mV
     - extracted
     - -1.80
     - -1.18
     - -2.11
     - -1.98
     - 
   * - Offset sigma, 30 mismatch samples
     - mV
     - extracted
     - 3.15
     - 
     - 
     - 
     - at most 4.0
   * - SNDR, 1 MHz at -6 dBFS, 4 MHz band, transistor record
     - dB
     - extracted
     - 69.3
     - 67.7
     - 66.7
     - 66.6
     - at least 46
   * - Power, idle
     - mW
     - extracted
     - 1.01
     - 
     - 
     - 
     - at most 1.2 (tt)
   * - Oscillating after VDD crosses 1.08 V
     - us
     - extracted
     - 0
     - 0.20
     - 0
     - 0.06
     - at most 2.0
   * - Comparator delay at 10 mV beyond the trip point
     - ns
     - extracted
     - 0.88
     - 1.14
     - 1.08
     - 0.75
     - at most 1.0 (missed at slow and slow_hot)
   * - Comparator delay, worst of 30 mismatch samples
     - ns
     - extracted
     - 0.91
     - 
     - 
     - 
     - at most 1.0 (project row)
   * - Comparator delay on a 5 mV/ns ramp
     - ns
     - extracted
     - 0.90
     - 1.34
     - 1.10
     - 0.77
     - 
   * - Comparator trip points
     - mV
     - extracted
     - +27.0 / -21.5
     - +19.3 / -15.9
     - +29.2 / -24.9
     - +23.7 / -17.6
     - 
   * - Comparator supply current
     - uA
     - extracted
     - 635
     - 371
     - 586
     - 672
     - 
   * - OTA phase margin, loaded integrator
     - deg
     - extracted
     - 67.8
     - 73.3
     - 73.8
     - 59.5
     - at least 55
   * - OTA gain-bandwidth, open loop
     - MHz
     - extracted
     - 173
     - 130
     - 129
     - 240
     - 
   * - OTA DC gain
     - dB
     - extracted
     - 51.2
     - 52.5
     - 48.9
     - 54.0
     - 
   * - Bias start-up after VDD crosses 1.08 V
     - us
     - schematic
     - 0.14
     - 0.25
     - 0.19
     - 0.10
     - at most 1.0

The comparator misses the specification's delay limit at slow and slow_hot, and at three of
the crossings (1.01 to 1.02 ns). The row stays open in signoff/pending, and the failure log
records the attempts and where the time goes. On the schematic without wire loads the same
comparator takes 0.93 ns at slow, so the layout adds about 0.2 ns there.

The start-up time is 0 where the loop already oscillated steadily before VDD reached 1.08 V.
Figures at the five crossings of the ranges are on the generated page "Crossings of the
ranges" (doc/crossings.rst), and the headroom of every pair, tail and mirror of the comparator
and the OTA on the schematic is on the page "Headroom on the schematic" (doc/headroom.rst).
Every pair and tail keeps at least 10.8 mV of headroom at the four corners.

Systematic offset
~~~~~~~~~~~~~~~~~

With no mismatch the loop reads about -1 to -2 mV at zero input. loop_idle splits this into
three terms, because with Rin = Rfb the mean of FB must equal 2 X - VIN:

.. list-table::
   :header-rows: 1

   * - Term, mV (extracted, same run)
     - tt
     - slow
     - slow_hot
     - fast
   * - OTA: twice the mean error of X against VDD/2 (``offset_ota_mv``)
     - -1.43
     - -1.59
     - -2.04
     - -0.94
   * - FB levels and edges (``offset_fb_mv``)
     - 0.11
     - 0.16
     - 0.14
     - -0.20
   * - OUT against FB path (``offset_path_mv``)
     - -0.49
     - 0.26
     - -0.20
     - -0.84
   * - Total (``offset_mv``)
     - -1.80
     - -1.18
     - -2.11
     - -1.98

The largest part is the systematic offset of the two-stage OTA, whose X sits 0.5 to 1 mV
below VCM (ota_headroom prints a follower error of -0.72 mV at tt on the schematic), and the
loop doubles that error at the input. The rest is the difference
between the delays of the OUT and FB paths (OUT is one inverter after Q, FB two), which moves
the duty of OUT against the duty that the loop holds on FB. The specification's offset row
holds only the mismatch sigma, and a fixed offset of 2 mV costs the 4 MHz band nothing once DC
is removed.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Cell
     - Design
   * - juradm_rc
     - Rin and Rfb are each eight 7.5 kOhm rppd segments (1 um wide), interleaved, with a
       dummy at each end. Cint is one 1.8 pF cap_cmim with its top plate on X.
   * - juradm_ota
     - Two-stage Miller OTA. An NMOS input pair (24/1 um) over a 40 uA tail holds a
       mid-supply common mode at 1.08 V, a PMOS mirror loads it, and a PMOS common-source
       stage with a 100 uA NMOS sink drives the integrator. The Miller capacitor is a
       cap_cmim in series with an rppd nulling resistor.
   * - juradm_cmp
     - Continuous-time hysteretic comparator with no fold in its signal path. Three NMOS
       preamplifiers with rppd loads amplify linearly. Their gm R is 4.4, 3.2 and 2.5 at tt by
       the sizing tables. A shared rppd above each pair of loads lowers the stage's output common
       mode, so the next pair stays in saturation once the chain has switched. The first works at the mid-supply common mode over a wide
       low-density tail, and its pair (40/0.3 um) is common-centroid with dummies in the
       layout. Q and QB steer a 36 uA current into one load of the first stage, so the trip
       points sit at about +-I_h/gm1 and the current switches only after Q has. A last NMOS
       pair works into PMOS diodes with cross-coupled devices of 0.13 times their width, which
       raise its gain without storing a state, and two PMOS copies of its load currents and
       an NMOS mirror give a single-ended node. A 20 kOhm rppd around the first inverter keeps
       that node near the inverter's threshold, and two more inverters make Q and QB.
   * - juradm_drv
     - Feedback inverter QB to FB and output inverter Q to OUT, of equal size, so Q and QB carry
       equal loads and OUT follows FB's edges.
   * - juradm_bias
     - Cascoded beta multiplier with a 7.5 kOhm rppd source resistor and a start-up that
       injects current while VBN is low. It sets 10 uA per unit mirror at tt. The VCM divider
       is two 30 kOhm rppd (2 um wide) with cap_cmim to both rails.

Every device size comes from the gm/ID and inverter delay tables in sizing/tables, and the
SPICE file of each block names the entry it used.

Layout
------

layout/juradm_layout.py draws juradm_rc, juradm_ota and juradm_cmp from the PDK's KLayout
PCells, with every size and net read from the SPICE file of the block. The OTA's input pair is
common-centroid (ABBAABBA) with dummies and its mirror interdigitated, the comparator's first
pair is common-centroid in two-finger units with dummies, Rin and Rfb are interleaved unit
segments with a dummy at each end, and Cint is one cap_cmim with its top plate on X. The bias
and the driver are not drawn and are simulated as schematics with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area, um2
     - Extracted wiring, fF
     - DRC, LVS
   * - juradm_rc
     - 2922
     - 124
     - pass
   * - juradm_ota
     - 2289
     - 90
     - pass
   * - juradm_cmp
     - 5911
     - 295
     - pass

The figures come from the same run of signoff/juradm_core.toml. Density and antenna rules were
not run.

.. figure:: layout_juradm_rc.png

   juradm_rc, drawn by layout/juradm_layout.py.

.. figure:: layout_juradm_ota.png

   juradm_ota, drawn by layout/juradm_layout.py.

.. figure:: layout_juradm_cmp.png

   juradm_cmp, drawn by layout/juradm_layout.py.

Changes from the 3.3 V design
-----------------------------

The loop follows the asynchronous delta modulator of W. Hussain, "Providing Bi-Directional,
Analog, and Differential Signal Transmission Capability to an Electronic Prototyping
Platform" (PhD thesis, Polytechnique Montréal, 2015), chapter 6, which was built in 0.13 um
CMOS on 3.3 V thick-oxide devices with a 2 MHz band. juradm changes it as follows.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Change
     - Reason
   * - 1.2 V thin-oxide sg13_lv devices
     - The receiver's baseband runs on the core supply. The input pairs then see a
       common mode of only 0.54 V at the slow corner, so both pairs are NMOS.
   * - 4 MHz band and a 20 to 70 MHz limit cycle
     - The band is twice as wide. The limit cycle must stay far enough above it for the
       reconstruction filter at every corner.
   * - cap_cmim for Cint, the compensation and the VCM filter
     - The thesis's nMOS varactors were its main source of distortion at large input
       (chapter 6, post-layout SNDR against input power). MIM capacitors are linear.
   * - VCM from a ratiometric divider with capacitors to both rails
     - The feedback swings rail to rail, so full scale follows VDD. A VCM that follows VDD/2
       at high frequency as well makes supply ripple cancel.
   * - Beta-multiplier bias with start-up
     - Every pair's gm tracks one rppd resistor over the corners, and the loop must start
       on a slow supply ramp.

Curves
------

.. figure:: spectrum.png

   Spectrum of the reconstructed output with a 1 MHz tone at -6 dBFS. Schematic with estimated wire loads, tt, from the loop_sine run of an earlier sign-off at commit 7facdc3, before the comparator was revised and the core drawn.

.. figure:: waveform.png

   OUT and its reconstruction over one tone period. Schematic with estimated wire loads, tt, from the same earlier run at commit 7facdc3.

The plots are made by ``doc/plots.py`` from the raw file of a loop_sine run.
