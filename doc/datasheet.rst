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

All figures are from the schematic with estimated wire loads, simulated by
``signoff run signoff/juradm.toml`` at commit 7facdc3. The offset sigma is read from 30
mismatch samples at tt. An empty cell was not simulated at that corner.

.. list-table::
   :header-rows: 1
   :widths: 34 8 9 9 9 9 22

   * - Figure
     - Unit
     - tt
     - slow
     - slow_hot
     - fast
     - Limit
   * - Idle limit cycle f0
     - MHz
     - 31.3
     - 27.4
     - 23.0
     - 43.6
     - 20 to 70
   * - Systematic offset at zero input
     - mV
     - -2.0
     - -2.2
     - -2.6
     - -1.9
     - 
   * - Offset sigma, 30 mismatch samples
     - mV
     - 3.04
     - 
     - 
     - 
     - at most 4.0
   * - SNDR, 1 MHz at -6 dBFS, 4 MHz band
     - dB
     - 68.6
     - 66.0
     - 65.6
     - 69.7
     - at least 46
   * - Lowest limit cycle at -6 dBFS
     - MHz
     - 23.5
     - 20.4
     - 17.1
     - 32.7
     - 
   * - Power, idle
     - mW
     - 0.50
     - 0.27
     - 0.42
     - 0.56
     - at most 1.2 (tt)
   * - Oscillating after VDD crosses 1.08 V
     - us
     - 0
     - 0.10
     - 0
     - 0.03
     - at most 2.0
   * - Comparator delay at 10 mV beyond the trip point
     - ns
     - 1.17
     - 1.60
     - 1.45
     - 0.99
     - at most 1.0 (missed)
   * - Comparator delay on a 5 mV/ns ramp
     - ns
     - 1.63
     - 1.89
     - 1.86
     - 1.47
     - 
   * - Comparator hysteresis h
     - mV
     - 25.4
     - 20.5
     - 26.4
     - 23.6
     - 
   * - Comparator supply current
     - uA
     - 215
     - 118
     - 197
     - 219
     - 
   * - OTA phase margin, loaded integrator
     - deg
     - 76.8
     - 81.3
     - 82.2
     - 69.9
     - at least 55
   * - OTA unity-gain frequency, open loop
     - MHz
     - 171
     - 127
     - 125
     - 239
     - 
   * - OTA DC gain
     - dB
     - 51.2
     - 52.5
     - 48.9
     - 54.0
     - 
   * - Bias unit current
     - uA
     - 9.95
     - 6.61
     - 10.2
     - 9.40
     - 
   * - Bias start-up after VDD crosses 1.08 V
     - us
     - 0.14
     - 0.25
     - 0.19
     - 0.10
     - at most 1.0

The systematic offset is the mean input offset of the nominal circuit, from the duty cycle of
OUT at VIN = VDD/2. The offset row of the specification holds only the mismatch sigma. The start-up time is 0 where the loop already
oscillated steadily before VDD reached 1.08 V (at 0.85 us and VDD = 1.02 V at tt).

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
     - Continuous-time hysteretic comparator. An NMOS pair (20/0.3 um, 200 uA tail) works
       into diode loads with cross-coupled PMOS devices 2.3 times wider, which set the
       hysteresis. Two PMOS copies of the load currents and an NMOS mirror give a single-ended
       node, and an inverter chain makes Q and QB.
   * - juradm_drv
     - Feedback inverter QB to FB and output inverter Q to OUT, of equal size, so Q and QB carry
       equal loads and OUT follows FB's edges.
   * - juradm_bias
     - Cascoded beta multiplier with a 7.5 kOhm rppd source resistor and a start-up that
       injects current while VBN is low. It sets 10 uA per unit mirror at tt. The VCM divider
       is two 30 kOhm rppd (2 um wide) with cap_cmim to both rails.

Every device size comes from the gm/ID and inverter delay tables in sizing/tables, and the
SPICE file of each block names the entry it used.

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

   Spectrum of the reconstructed output with a 1 MHz tone at -6 dBFS. Schematic, tt, from the loop_sine run of the same sign-off.

.. figure:: waveform.png

   OUT and its reconstruction over one tone period. Schematic, tt, from the loop_sine run of the same sign-off.

The plots are made by ``doc/plots.py`` from the raw file of a loop_sine run.
