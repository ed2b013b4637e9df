juradm datasheet
================

juradm is an asynchronous delta modulator for one I or Q channel of a low-IF receiver in IHP
SG13G2. It turns a baseband voltage into one clockless bit whose duty cycle follows the input.
A low-pass filter of the bit stream (analog, or digital after a time-to-digital stage)
recovers the signal. All devices are sg13_lv MOS, rppd resistors and cap_cmim capacitors, and
the IP runs from a 1.08 to 1.32 V supply over -40 to 85 C.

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
lowest limit cycle is 0.75 f0. Your reconstruction filter must be flat to 4 MHz and well down
at that frequency. Every SNDR in this datasheet uses an 8th-order Butterworth filter at 6 MHz,
which is 64 dB down at 15 MHz, applied to the exact edge times of OUT.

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

There is no enable, trim or clock, so every offset in this datasheet is untrimmed.

Operating conditions
--------------------

Every figure below was simulated at one or more of these corners. Full scale is always the
nominal VDD/2 of the corner.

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

Each figure names its view. "Extracted" means that juradm_cmp, juradm_ota and juradm_rc were
simulated from the extraction of their layouts, with the bias and the driver as schematics with
estimated wire loads. "Schematic" means the hand-written SPICE of every block with estimated
wire loads. "Model" means the event-driven model of the loop, whose parameters the model bench
measures on block decks of the same netlists at the same corner.

Every row comes from ``.ci/run`` on a clean clone at commit b446a60, which ran ``signoff run``
on signoff/juradm.toml and signoff/juradm_core.toml (run "CI b446a60" in the table). Every row
was met there. signoff/juradm_core.toml ended SIGNOFF PASS, and signoff/juradm.toml SIGNOFF OPEN
because of the I/Q pair's listed fault (see `Open items`_). The model rows come from the model bench of that run, at each
corner. The offset sigma comes from 30 fixed-seed mismatch samples at tt, and the comparator's
mismatch row from the same 30 draws at tt and at slow_hot. An empty cell was not simulated at
that corner.

.. list-table::
   :header-rows: 1
   :widths: 26 12 9 7 7 8 7 10 14

   * - Row
     - Limit
     - View
     - tt
     - slow
     - slow_hot
     - fast
     - Run
     - Status
   * - Idle limit cycle f0, MHz
     - 20 to 70
     - extracted
     - 38.1
     - 32.1
     - 26.8
     - 54.9
     - CI b446a60
     - met
   * - Comparator delay at 10 mV beyond the trip point, worse edge, ns
     - at most 1.0
     - extracted
     - 0.73
     - 0.83
     - 0.89
     - 0.62
     - CI b446a60
     - met
   * - Loop input-referred offset sigma, 30 samples, mV
     - at most 4.0
     - extracted
     - 2.68
     -
     -
     -
     - CI b446a60
     - met
   * - OTA phase margin in the loaded integrator, deg
     - at least 55
     - extracted
     - 79.2
     - 84.1
     - 85.5
     - 69.6
     - CI b446a60
     - met
   * - Oscillating after VDD crosses 1.08 V, us
     - at most 2.0
     - extracted
     - 0
     - 0.07
     - 0
     - 0.06
     - CI b446a60
     - met
   * - Total power, idle, mW
     - at most 1.2
     - extracted
     - 1.06
     -
     -
     -
     - CI b446a60
     - met
   * - SNDR, 1 MHz at -6 dBFS, 4 MHz band, dB
     - at least 46
     - model
     - 60.3
     - 60.2
     - 56.4
     - 64.0
     - CI b446a60
     - met at slow and slow_hot
   * - Model f0 against the transistors' f0, %
     - at most 10
     - model
     - 1.3
     - 2.1
     - 1.3
     - 1.5
     - CI b446a60
     - met
   * - SNDR, transistor record with no device noise, dB
     - at least 46
     - extracted
     - 76.8
     - 71.5
     - 71.0
     - 73.6
     - CI b446a60
     - met
   * - Bias current within 10% after VDD crosses 1.08 V, us
     - at most 1.0
     - schematic
     - 0.12
     - 0.21
     - 0.16
     - 0.09
     - CI b446a60
     - met
   * - Bias current at the end of a supply ramp against a started copy, %
     - at most 10
     - schematic
     - 0.00004
     - 0.0005
     - 0.0003
     - 0.0002
     - CI b446a60
     - met
   * - Comparator delay, worst of 30 mismatch samples, ns
     - at most 1.0
     - extracted
     - 0.76
     -
     - 0.92
     -
     - CI b446a60
     - met at tt and slow_hot
   * - SNDR, model, stretch, dB
     - at least 52
     - model
     - 60.3
     - 60.2
     - 56.4
     - 64.0
     - CI b446a60
     - met
   * - Comparator delay, stretch, ns
     - at most 0.5
     - extracted
     - 0.73
     - 0.83
     - 0.89
     - 0.62
     - CI b446a60
     - missed

The specification holds the model's SNDR at the slow corners only, and the power at tt only.
The specification asks for the offset sigma and the phase margin on the schematic. The sign-off
simulates the drawn OTA, comparator and passives from their extraction in every row where they
appear, so both were judged on the extracted blocks.

The comparator meets the specification's delay limit at every corner and at the five crossings
of the ranges (0.71 to 0.80 ns, page "Crossings of the ranges"), and it meets the design target
of 0.90 ns at every corner. Its margin is smallest at slow_hot, 0.886 ns. Over the 30 fixed-seed
mismatch samples the extracted delay spreads as follows.

.. list-table::
   :header-rows: 1

   * - Comparator delay over 30 mismatch samples, extracted (CI b446a60)
     - tt
     - slow_hot
   * - Nominal, ns
     - 0.727
     - 0.886
   * - Lowest and highest sample, ns
     - 0.717, 0.755
     - 0.877, 0.921
   * - Mean and sigma, ns
     - 0.729, 0.0079
     - 0.894, 0.0094

The worst sample at slow_hot keeps 7.9% under the limit. On the schematic the comparator takes
0.781 ns at slow_hot, so the layout adds 0.105 ns there (see `Schematic and extraction`_). The
page "Design failures" records the attempts and where the time goes.

The start-up time is 0 where the loop already oscillated steadily before VDD reached 1.08 V.
The bias start-up row takes the later of two supply ramps (1 us and 100 us) and of a copy released
at full supply. bias_up also solves the operating point of both bias loops with their nodes held
at the zero-current state and then releases them. 1 us later both sources carry their settled
current at every corner (9.95 and 9.91 uA at tt for the OTA and the comparator, CI db3218e), and
t_start_us is withheld when either carries less than 90% of it, so a missing start-up device
fails the row. A transient from a ``uic`` start alone cannot show this, because its inconsistent
first state turns the loops on by itself. The same release showed that the OTA's beta multiplier
also stays off without its own injector (page "Design failures").
Figures at the five crossings of the ranges are on the generated page "Crossings of the
ranges", and the headroom of every pair, tail and mirror of the comparator and the OTA on the
schematic is on the generated page "Headroom on the schematic". With the input 80 mV below VCM,
the first tail is 2.3 mV out of saturation at slow, and the second pair is 16 to 17 mV in
triode at fast, slow_cold_fastrc and fast_slowrc, where the first stage's output common mode
sits highest. The last pair is 9 mV in triode at fs_cold (the crossing of fast NMOS and slow
PMOS). Each of these stages still switches, and the delay row holds there.

Further figures
~~~~~~~~~~~~~~~

These figures hold no limit. They come from CI db3218e, on the extracted blocks, with the
comparator drawn without the substrate tie between xa1tail and xa2tail. The model uses the second gain-bandwidth, because in the loop the OTA drives all of Cint into the
virtual ground, while the open-loop copy of ota_loop leaves the X plate of Cint floating.

.. list-table::
   :header-rows: 1
   :widths: 40 8 13 13 13 13

   * - Figure
     - Unit
     - tt
     - slow
     - slow_hot
     - fast
   * - Systematic offset at zero input (see `Systematic offset`_)
     - mV
     - -0.03
     - -0.50
     - -0.11
     - -0.34
   * - Comparator delay on a 5 mV/ns ramp
     - ns
     - 0.76
     - 0.95
     - 0.96
     - 0.65
   * - Comparator trip points
     - mV
     - +26.0 / -17.0
     - +19.8 / -16.3
     - +27.9 / -18.9
     - +23.0 / -15.3
   * - Comparator supply current
     - uA
     - 654
     - 580
     - 571
     - 764
   * - OTA gain-bandwidth, open loop, ota_loop
     - MHz
     - 168
     - 122
     - 122
     - 234
   * - OTA gain-bandwidth driving Cint into a held X, model bench
     - MHz
     - 86.3
     - 67.9
     - 67.4
     - 113.3
   * - OTA DC gain
     - dB
     - 51.8
     - 53.0
     - 49.5
     - 54.5

Schematic and extraction
~~~~~~~~~~~~~~~~~~~~~~~~

``make schematic-corners`` runs loop_idle and comp_step on the schematic at the four corners,
with no mismatch. The extracted figures are those of CI db3218e.

.. list-table::
   :header-rows: 1

   * - Figure
     - View
     - tt
     - slow
     - slow_hot
     - fast
   * - Idle limit cycle f0, MHz
     - schematic
     - 38.9
     - 32.8
     - 27.4
     - 56.3
   * - Idle limit cycle f0, MHz
     - extracted
     - 38.1
     - 32.1
     - 26.8
     - 54.9
   * - Comparator delay at 10 mV, ns
     - schematic
     - 0.645
     - 0.732
     - 0.781
     - 0.553
   * - Comparator delay at 10 mV, ns
     - extracted
     - 0.727
     - 0.827
     - 0.886
     - 0.618

The schematic figures come from ``make schematic-corners`` on commit 3a5d5ab, whose netlists and
benches are those of db3218e. The extraction adds 0.082, 0.095, 0.105 and 0.065 ns to the
comparator delay (tt, slow, slow_hot, fast), against a budget of 0.07 ns at slow. At 7efd8a9 it
added 0.11, 0.12, 0.14 and 0.08 ns.

Systematic offset
~~~~~~~~~~~~~~~~~

With no mismatch the loop reads 0.00 mV at zero input at tt, and -0.48 to -0.07 mV at the other
corners. In CI bf57fca it read -1.72 to -2.07 mV (-1.76 mV at tt, 0.57 of the mismatch sigma).
CI db3218e, with the comparator of the slow_hot margin, reads -0.03, -0.50, -0.11 and -0.34 mV
(tt, slow, slow_hot, fast), with OTA terms of -0.16, -0.78, -0.33 and -0.08 mV.
loop_idle splits the offset into three terms, because with Rin = Rfb the mean of FB must equal
2 X - VIN:

- The OTA term (``offset_ota_mv``) is twice the mean error of X against VDD/2.
- The FB term (``offset_fb_mv``) is the part of FB's mean that its duty does not explain, which
  comes from its levels and edges.
- The path term (``offset_path_mv``) is the amount by which the duties of OUT and FB fail to
  add to one.

.. list-table::
   :header-rows: 1

   * - Term, mV (extracted)
     - Tree
     - tt
     - slow
     - slow_hot
     - fast
   * - OTA
     - bf57fca
     - -1.46
     - -1.61
     - -2.06
     - -0.98
   * - OTA
     - 7f451a1
     - -0.15
     - -0.77
     - -0.32
     - -0.07
   * - FB levels and edges
     - bf57fca
     - 0.11
     - 0.22
     - 0.14
     - -0.21
   * - FB levels and edges
     - 7f451a1
     - 0.12
     - 0.22
     - 0.17
     - -0.22
   * - OUT against FB path
     - bf57fca
     - -0.41
     - -0.33
     - -0.14
     - -0.68
   * - OUT against FB path
     - 7f451a1
     - 0.02
     - 0.07
     - 0.08
     - -0.02
   * - Total (``offset_mv``)
     - bf57fca
     - -1.76
     - -1.72
     - -2.07
     - -1.86
   * - Total (``offset_mv``)
     - 7f451a1
     - 0.00
     - -0.48
     - -0.07
     - -0.32

The OTA term is almost all DC. The OTA's sink sits at VDS = 0.6 V and its tail at 0.29 V, so
the sink carried 2.92 tail currents at tt where its ten units against the tail's four set 2.5.
The drive, five mirror widths, had to carry the extra current at a larger VSG, which left the
first stage's output 15 mV below the mirror diode and X 0.72 mV below VCM. Twice that DC error
(from ``vint_err_mv`` of ota_loop on the extraction) is -1.43, -1.58, -2.04 and -0.93 mV at the
four corners, within 0.05 mV of the OTA term of the loop. The 17 mV steps that each FB edge puts
on X add only that remainder. VCM sits 0.7 uV below VDD/2. The drive is now 46 um wide, which
the gm/ID table gives for the sink's current at the diode's VSG, and its follower error on the
schematic is -0.06, -0.37, -0.16 and -0.01 mV. The sink's ratio rises to 3.24 at slow, so that
corner keeps half of its former error. The drive's gate loads the first stage and cost 0.2 to
0.9 degrees of phase margin, which a Miller capacitor of 15.2 um instead of 15 um won back.

The path term came from the driver. OUT was the inverter of Q, and FB the inverter of QB, which
is one inverter later. At tt OUT fell 80.6 ps after Q rose and rose 46.0 ps after Q fell, while
FB rose 139.0 ps after Q rose and fell 114.0 ps after Q fell. The 9.8 ps left over is 0.34e-3 of
the period, or -0.41 mV. OUT is now the inverter of FB, so only that inverter's own skew is left
(36.5 ps fall, 37.1 ps rise at tt). The FB term is that of the feedback inverter's levels, which
the change leaves as it was. The specification's offset row holds only the mismatch sigma, and
a fixed offset of 2 mV would cost the 4 MHz band nothing once you remove DC.

.. list-table::
   :header-rows: 1

   * - Figure (extracted OTA and comparator)
     - Tree
     - tt
     - slow
     - slow_hot
     - fast
   * - Phase margin, degrees
     - bf57fca
     - 78.0
     - 83.2
     - 84.5
     - 69.2
   * - Phase margin, degrees
     - c9a9fd4
     - 78.7
     - 84.0
     - 85.4
     - 69.6
   * - Open-loop gain-bandwidth, MHz
     - c9a9fd4
     - 166
     - 122
     - 122
     - 234
   * - Idle limit cycle f0, MHz
     - 7f451a1
     - 35.0
     - 30.0
     - 24.5
     - 50.9
   * - Comparator delay at 10 mV, ns
     - 7f451a1
     - 0.77
     - 0.85
     - 0.96
     - 0.63
   * - SNDR, transistor record with no device noise, dB
     - bf57fca
     - 70.1
     - 67.0
     - 67.6
     - 69.4
   * - SNDR, transistor record with no device noise, dB
     - c9a9fd4
     - 75.9
     - 70.8
     - 69.3
     - 78.5
   * - SNDR, model, dB
     - c9a9fd4
     - 60.3
     - 60.0
     - 56.0
     - 64.0
   * - Model f0 against the transistors' f0, %
     - c9a9fd4
     - 1.4
     - 2.2
     - 1.3
     - 1.6
   * - Oscillating after VDD crosses 1.08 V, us
     - c9a9fd4
     - 0
     - 0.07
     - 0
     - 0.07

Power at tt is 1.057 mW, as before. The first stage's output rises by up to 15 mV, which
moves that much headroom from the mirror to the input pair against page "Headroom on the
schematic". The least headroom of the OTA is still its tail's, 55.5 mV at slow_hot. DRC and
LVS of the redrawn OTA pass (``signoff run signoff/juradm_core.toml --only drc,lvs``). The
offset sigma was not rerun over 30 samples on that tree, because the pair and the mirror are
unchanged. CI db3218e later gave 2.68 mV.
Moving OUT off Q lightens Q by one inverter, so the comparator's delay fell by 0.01 to 0.02
ns, and its trip points did not move. The transistor record's SNDR rose by 1.7 to 9.1 dB,
while the model, which holds the device noise, moved by at most 0.5 dB.

The figures of bf57fca come from its CI run. The others come from ``signoff sim
signoff/juradm.toml BENCH --corner C --samples 0 -j 1 --out build/sim-NAME`` on the tree of
the commit named, after ``make layout``, one corner at a time. ota_headroom ran with
``--schematic`` on 7f451a1, and ota_loop gave the DC errors of X before the change on
7efd8a9, which holds the design of bf57fca. Commit c9a9fd4 adds to 7f451a1 only the nodesets
of the driver nets in ota_loop and the model decks (page "Design failures"). The delays of Q,
QB, FB and OUT and the mean of VCM come from copies of tb/loop_idle.spice that also save Q, QB
and VCM, run the same way on the trees of 7efd8a9 and 7f451a1. The comparator of the slow_hot
margin came after these runs, so the tables under Performance give CI b446a60, and the DC
transfer and the long records below still give bf57fca.

DC transfer
~~~~~~~~~~~

``make dc-sweep`` runs loop_idle at tt with a DC input of -0.75 to 0.75 of full scale in 0.25
steps, with the drawn blocks extracted as in CI. The error is the duty-cycle term of OUT against
the ideal transfer, referred to the input in millivolts.

.. list-table::
   :header-rows: 1

   * - DC input, fraction of full scale
     - Duty of OUT
     - 2α/T - 1
     - Error, mV
     - f0, MHz
   * - -0.75
     - 0.1245
     - -0.7509
     - -0.55
     - 15.46
   * - -0.50
     - 0.2503
     - -0.4994
     - 0.34
     - 26.48
   * - -0.25
     - 0.3759
     - -0.2482
     - 1.08
     - 32.96
   * - 0
     - 0.5015
     - 0.0029
     - 1.76
     - 35.01
   * - 0.25
     - 0.6269
     - 0.2539
     - 2.33
     - 32.68
   * - 0.50
     - 0.7524
     - 0.5048
     - 2.89
     - 25.98
   * - 0.75
     - 0.8779
     - 0.7558
     - 3.48
     - 14.92

Over ±0.75 of full scale the transfer has a gain 0.45% above one and bends by less than 1 mV.
The limit cycle follows f0 (1 - x²) within 3% of f0. The model at tt gives a gain about 0.6%
above one and a limit cycle about 0.7 MHz lower. The DC sweep ran in ``make datasheet`` on
commit bf57fca.

Dynamic range
~~~~~~~~~~~~~

The long records sweep a 1 MHz tone from -60 to 0 dBFS in the model at each corner. Every
figure of that sweep is on the generated page "Long records". They were made on bf57fca and were
not rerun on db3218e, whose model SNDR at -6 dBFS lies within 0.4 dB of bf57fca's at every
corner (the table under Performance).

.. list-table::
   :header-rows: 1

   * - Model, long records on bf57fca
     - tt
     - slow
     - slow_hot
     - fast
   * - Peak SNDR, dB
     - 60.9
     - 60.2
     - 56.0
     - 64.6
   * - Level of the peak, dBFS
     - -3
     - -6
     - -6
     - -3
   * - Lowest level with SNDR of 46 dB or more, dBFS
     - -18
     - -18
     - -15
     - -24
   * - SNDR at 0 dBFS, dB
     - 28.7
     - 27.3
     - 23.1
     - 33.1

At 0 dBFS the input reaches the rails, and the limit cycle falls to 4 to 5 MHz at the peaks,
where the reconstruction filter passes it, so the SNDR collapses. The extracted loop at tt gives 74.3 dB at
-20 dBFS and 27.5 dB at 0 dBFS in the same long records, with no device noise.

Noise
-----

ngspice devices are silent in transient, so no transistor record contains device noise. The
transistor SNDR rows hold distortion and limit-cycle residue only. The model adds noise that
the model bench estimates from .noise analyses of its block decks:

.. list-table::
   :header-rows: 1

   * - Estimate from .noise, uV rms (model bench, CI db3218e)
     - tt
     - slow
     - slow_hot
     - fast
   * - Input-referred noise over 4 MHz: Rin, Rfb, OTA and VCM (``noise_input_uv``)
     - 147
     - 137
     - 178
     - 117
   * - Summing resistors alone (``noise_resistors_uv``)
     - 90.7
     - 83.7
     - 104.8
     - 75.2
   * - Comparator, input-referred (``noise_comparator_uv``)
     - 212
     - 154
     - 255
     - 163

The model adds the input noise to the reconstructed output unshaped, and applies the
comparator noise as a seeded random error of each trip point, which the loop shapes. At
-6 dBFS the input noise alone limits the SNR to about 61 dB at slow_hot, and with the
comparator noise only the model gives 57.6 dB there. Because both are estimates, treat the
model's SNDR as an estimate too.

Curves
------

Each plot title names its view and the run that made it. ``make datasheet-plots`` redraws
every curve below from the long records, the DC sweep, the schematic corners and a sign-off
run folder (``SIGNOFF_RUN``, by default build/signoff/juradm). After a sign-off you rerun the
long records, the DC sweep and the schematic corners and redraw every curve with one command::

    make datasheet SIGNOFF_RUN=build/signoff/juradm

``make datasheet-plots`` alone redraws the curves from the runs already in build/. Each run
target takes ``JOBS`` (default 2) for the number of simulations at once.

The mismatch and corner plots were redrawn from CI db3218e and ``make schematic-corners`` on
3a5d5ab, by the plot functions of doc/plots.py alone. The SNDR, spectrum, waveform and DC transfer
plots still come from the runs of bf57fca, as their titles say, because the long records and the
DC sweep were not rerun on db3218e.

.. figure:: sndr_level.png

   SNDR over 4 MHz against the level of a 1 MHz tone. The lines are the model at each corner
   from the long records, and the dotted line is the model at tt with the comparator noise
   only. The points are extracted transistor records at tt, at -20 and 0 dBFS from the long
   records and at -6 dBFS from the sign-off run. They hold no device noise, so they lie above
   the model.

.. figure:: spectrum_model.png

   Spectrum of the model's reconstructed output at slow_hot with a 1 MHz tone at -6 dBFS,
   100 tone periods with the input noise estimate added, from the long records.

.. figure:: spectrum.png

   Spectrum of the reconstructed output of the extracted loop at tt with a 1 MHz tone at
   -6 dBFS, from the loop_sine run of the sign-off. The record holds 5 tone periods and no
   device noise.

.. figure:: waveform.png

   OUT and its reconstruction over one tone period, extracted, tt, from the same loop_sine run.

.. figure:: dc_transfer.png

   Error of the duty-cycle term referred to the input, and limit cycle of OUT, against a DC
   input at tt. The lines are the model from the long records, and the points are the
   extracted loop_idle runs of the DC sweep.

.. figure:: mismatch.png

   Input offset of the 30 mismatch samples at tt, and comparator delay of the same 30 draws at
   tt and at slow_hot, extracted, from the sign-off run.

.. figure:: corners.png

   Idle limit cycle and comparator delay at each corner, on the schematic from the schematic
   corners and extracted from the sign-off run.

What was not simulated
----------------------

- Device noise in a transient. The noise figures are .noise estimates, as described above.
- A real supply for one channel. The single-channel benches feed VDD from an ideal source.
  Only the pair's benches feed it through a damped package model.
- Mismatch at slow, fast and the crossings. The comparator's 30 samples run at tt and
  slow_hot, and the offset's at tt only.
- Tones other than 1 MHz, in the model or on transistors. The transistor records hold 5 tone
  periods, and the longer records of 100 periods use the model.
- A layout of the bias and the driver. They are simulated as schematics with estimated wire
  loads.
- Density and antenna rules of the drawn cells.
- The pair's coupling at corners other than tt, and its transient with mismatch at any
  corner other than tt.

Open items
----------

Every row of the specification is met in CI b446a60. The three circuit faults of the single channel
and the layout fault are caught. The planted fault that leaves out the start-up injector of the
comparator bias fails bias_start at every corner, because bias_up releases both bias loops from
their zero-current operating point and finds the comparator's loop still off there (0.15 nA at
tt and 1.4 pA at slow on a patched copy, page "Design failures").

The pair's rows are met as well. Its planted coupling fault, a shared VCM, passes iq_idle and
stands in signoff/pending as a listed miss, so signoff/juradm.toml ends SIGNOFF OPEN and
signoff/juradm_core.toml SIGNOFF PASS.

The model rows are met at every corner in CI b446a60. The model's SNDR rests on the noise
estimates from .noise, so it is an estimate as well.

The design target of 0.90 ns for the comparator at every corner is met (0.886 ns at slow_hot).
The layout still adds 0.105 ns there against the 0.07 ns budget.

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
       stage with a 114 uA NMOS sink drives the integrator. The drive is sized for the
       sink's current at the mirror diode's VSG, so X sits on VCM. The Miller capacitor is a
       0.35 pF cap_cmim in series with a 3.4 kOhm rppd nulling resistor.
   * - juradm_cmp
     - Continuous-time hysteretic comparator with no fold in its signal path. Three NMOS
       preamplifiers with rppd loads amplify linearly. Their gm R is 4.4, 3.2 and 2.5 at tt by
       the sizing tables. A shared rppd above each pair of loads lowers the stage's output
       common mode, so the next pair stays in saturation once the chain has switched. The
       first works at the mid-supply common mode over a wide low-density tail, and its pair
       (40/0.3 um) is common-centroid with dummies in the layout. Q and QB steer a 30 uA
       current into one load of the first stage, so the trip points sit at about ±I_h/gm1
       and the current switches only after Q has. A last NMOS pair works into PMOS diodes
       with cross-coupled devices of 0.13 times their width, which raise its gain without
       storing a state, and two PMOS copies of its load currents and an NMOS mirror give a
       single-ended node. A 15.5 kOhm rppd around the first inverter keeps that node near the
       inverter's threshold, and two more inverters make Q and QB. The comparator takes its
       bias from its own branch in juradm_bias (VBPC and VBNC), and draws about 654 uA at tt.
   * - juradm_drv
     - Feedback inverter QB to FB, and output inverter FB to OUT, so the duty of OUT is the
       complement of the duty that the loop holds on FB.
   * - juradm_bias
     - Cascoded beta multiplier with a 7.5 kOhm rppd source resistor and a start-up that
       injects current while VBN is low. It sets 10 uA per unit mirror at tt and biases the
       OTA (VBP, VBN). The comparator has a branch of its own (VBPC, VBNC): a follower holds
       the VGS of a long NMOS across an rppd, so its current rises at the cold corner and in
       slow silicon, where the beta multiplier's falls to 0.6 of tt. A long rppd from VDD to
       the VGS node lowers that current with the supply, and the branch has its own start-up.
       The comparator keeps 0.88 of its tt current at slow. The VCM divider is two 30 kOhm
       rppd (2 um wide) with cap_cmim to both rails.

Every device size comes from the gm/ID and inverter delay tables in sizing/tables, and the
SPICE file of each block names the entry it used.

I/Q pair
--------

juradm_iq (spice/juradm_iq.spice) places two whole channels for the I and Q paths of a low-IF
receiver. Each channel keeps its own bias and its own VCM divider, so the two share nothing but
VDD and VSS. The cell carries 10.1 pF of cap_cmim between VDD and VSS, four 41 um squares, sized
from the charge that one falling edge of OUT draws from the supply (up to 45 fC above the mean at
tt). That holds the dip of one edge to about 4.5 mV while the package inductance is still open.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Function
   * - VINI, VINQ
     - input
     - Baseband I and Q, each centred on VDD/2 and driving its channel's Rin.
   * - OUTI, OUTQ
     - output
     - Each channel's one-bit output, for one standard-cell input.
   * - VCMI, VCMQ
     - output
     - Each channel's own VDD/2. Keep them separate and free of DC load.
   * - VDD, VSS
     - supply
     - Shared by both channels and the decoupling.

The pair draws 2.11 mW at tt with both inputs at VDD/2 (iq_idle before the step, CI 2f1df48),
twice one channel's idle power.

Gain match
~~~~~~~~~~

The gain of a channel is the slope of its duty against its input, set by Rfb/Rin and by the
feedback inverter's on-resistance in series with Rfb. The supply cancels in the ratio of the two
channels' gains, so the match rests on the random mismatch of each channel's resistors and
driver. The iq_gain bench solves an operating point of both channels' juradm_rc (extracted) and
juradm_drv with X held at VCM, FB high and low, and the input at ±0.25 of full scale, and reads
each gain from the currents into X. Each channel draws its own mismatch, which the bench shows
by printing both channels' Rfb/Rin.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - 30 mismatch samples at tt (CI b446a60)
     - Value
     - Limit
   * - Mean of the signed gain difference, I against Q
     - +0.047 %
     -
   * - Sigma of the signed gain difference
     - 0.288 %
     -
   * - Worst absolute gain difference (sample 28)
     - 0.842 %
     - at most 1.0 % (project row iq_gain_err)
   * - Sigma of Rfb/Rin, I and Q channel
     - 0.186 %, 0.172 %
     -
   * - Least difference of Rfb/Rin between the channels
     - 2.1 ppm
     - at least 0.1 ppm (project row iq_ratio_split)
   * - Image rejection from gain alone at 1 sigma
     - 56.9 dB
     -
   * - Image rejection from gain alone at the worst sample
     - 47.6 dB
     -

The sigma of 0.288 % lies above the 0.25 % that the kit's rppd matching predicts for the
resistors alone, though inside the 0.24 to 0.37 % that 30 samples allow for it. At 4 sigma it
gives 44.8 dB from gain alone. If your receiver needs more image rejection than about 45 dB at
high yield, plan a gain trim behind the pair.

Image rejection
~~~~~~~~~~~~~~~

The image rejection follows from the gain ratio g of Q against I and the phase error φ of Q
against its ideal 90 degree lag as

.. math::

   \mathrm{IRR} = 10 \log_{10} \frac{1 + 2 g \cos\varphi + g^2}{1 - 2 g \cos\varphi + g^2}

iq_tone drives the pair through the damped package model with I = cos and Q = sin of 1 MHz at
-6 dBFS and reads both outputs' SNDR, the gain ratio and the phase from the exact edge times over
three tone periods after 1 us of filter settling. Without mismatch the channels are identical,
so the image rejection there only shows that the pair adds no systematic error. The phase error
stays at a few thousandths of a degree, because it comes from the small difference of the two
loops' delays against a 1 us period.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - iq_tone, no mismatch (CI b446a60)
     - tt
     - slow_hot
     - Limit
   * - SNDR of I (dB)
     - 71.8
     - 69.3
     - at least 46
   * - SNDR of Q (dB)
     - 74.6
     - 71.2
     - at least 46
   * - Phase error (deg)
     - 0.004
     - 0.003
     -
   * - Image rejection (dB)
     - 88.6
     - 91.3
     - at least 45
   * - f0 of I and Q with the tone (MHz)
     - 33.3, 33.2
     - 23.5, 23.4
     -

Ten mismatch samples of the same bench at tt (``make iq-records``, page "I/Q pair records")
give 50.8 to 71.1 dB of image rejection with phase errors of at most 0.053 degrees, so the
gain match sets the image rejection. The phase error's spread (about 0.03 degrees) is some four
times the plan's estimate and follows the difference of the two limit cycles. Every sample's
SNDR is at least 69.5 dB. At -20 dBFS the Q channel reads 59.3 dB against 69.6 dB on I, which
is not explained yet. The page's CPU times are the spans of each run's log, and 13 runs shared 8
cores there, so they overstate the CPU time. The same page
gives the SNDR against input level at tt, where the run at 0.9 of full scale found no operating
point and is listed as failed.

.. figure:: iq_spectrum.png
   :width: 90 %

   Spectra of OUTI and OUTQ from iq_tone at tt without mismatch, reconstructed from the exact
   edge times (``make iq-records`` at 2f1df48, the run without mismatch).

Coupling
~~~~~~~~

Each channel is a free-running oscillator near f0, so two on one supply can beat inside the
band or pull each other into lock, and locked loops show no beat and no spur. iq_idle holds VINQ
at VDD/2 and steps VINI to +0.2 of full scale, so f0 of I falls by about 4 %, and reads both f0
from their edges before and after the step. The pull is the shift of f0 of Q as a fraction of
the detuning. The crosstalk is the shift of the duty of OUTQ, referred to full scale, and the
spur is the largest in-band component of OUTQ while the channels beat, from a Hann window over
three whole beat periods.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - iq_idle at tt (CI b446a60)
     - Value
     - Limit
   * - f0 of I before and after the step (MHz)
     - 38.06, 36.42
     -
   * - f0 of Q before and after the step (MHz)
     - 38.02, 38.06
     -
   * - Pull of Q as a fraction of the detuning
     - 0.025
     - at most 0.1
   * - Crosstalk (dBFS)
     - -84.2
     - at most -60
   * - Largest in-band spur of OUTQ (dBFS)
     - -84.0 (at 3.29 MHz)
     - at most -60

Before the step the two identical channels run 41 kHz apart and pull each other slightly, which
is most of the pull figure. VDD ripples by about 10 mV peak to peak at the pair behind the
package model.

The planted slip that leaves out the VCM divider of channel Q and feeds it from VCMI raises the
pull to 0.092, the crosstalk to -74.6 dBFS and the spur to -71.7 dBFS in CI b446a60, and still
passes every row. It is therefore a listed miss (signoff/pending), and the page "Design failures" gives the
reason. The divider's capacitors hold the shared VCM to VDD/2, and no channel draws DC current
from VCM, so a shared divider adds only the other channel's kickback. With those capacitors
shrunk to 2 um square in a copy, the fault locks Q to I (a pull of 0.999), while the design with
the same capacitors keeps a pull of 0.017.

Not simulated for the pair: substrate coupling between the channels, a drawn decoupling
capacitor and its wiring, a package other than the damped 1 nH model, and the coupling at
corners other than tt.

Layout
------

layout/juradm_layout.py draws juradm_rc, juradm_ota and juradm_cmp from the PDK's KLayout
PCells, with every size and net read from the SPICE file of the block. The OTA's input pair is
common-centroid (ABBAABBA) with dummies and its mirror interdigitated. Rin and Rfb are
interleaved unit segments with a dummy at each end, and Cint is one cap_cmim with its top plate
on X. The bias and the driver are not drawn.

The comparator is placed in five rows in signal order. The tails and the low-density bias units
form the bottom row. Above them sit the first pair, common-centroid in two-finger units with
dummies, and its loads, then the hysteresis switches, the second and third pairs, the last pair
and its bleeds, each pair turned against the one before it so that each stage meets the next in
one channel. The diode, cross-coupled, source, mirror and inverter devices follow, and the
feedback resistor is folded in the top row. VDD, VSS, the tails and the bias nets reach Metal5
rails over their rows, so that the channels between rows carry only signal nets.

Four details of the comparator's layout shorten its signal nets. Each cross-coupled device and
the mirror's output device share the gate bar of their diode on Metal1, so left and right reach
only the channel below the fourth row, and single and mirror only the channel above it. The
supply spines stand beside that row's wells. single, mirror, a2p and a2n take the tracks next to
their rows. The first pair's drain strips carry Metal1 and contacts over their lower 4 um only,
which takes 1.4 fF off a1p and a1n against the tail, and the silicided drain carries the current
over the rest of each 10 um finger. That resistance is in neither the capacitance-only
extraction nor the device model. A schematic run with 100 Ohm in series with each drain, more
than the strip can add, moved the delay at slow_hot by 4 ps (page "Design failures"). The cell is
86.9 x 70.3 um.

Substrate ties (ptap1 on VSS) stand in every row of the comparator that holds NMOS devices. In
the bottom row they also stand between the long tails, one of them between xa1tail and xa2tail. The kit's rule LU.b
(SG13G2 Layout Rules, section 7.2 Latch-up) holds every part of N+Activ outside NWell within
20 um of a substrate tie. The kit's KLayout deck, which the sign-off's DRC runs, flags a shape
only when no part of it reaches a tie, so ``make latchup`` measures each part instead and fails
above 20 um. ``make signoff`` runs it after ``make layout``.

The extraction's wire capacitance on the comparator's nets is design information, not a row.
``make net-capacitance`` prints it from the extracted netlist, counting every extracted
capacitor on the net. The figures below come from ``make net-capacitance`` on the extraction of
db3218e (``signoff extract signoff/juradm_core.toml juradm_cmp`` in the clone of CI db3218e), with
the totals at f55028b beside them.

.. list-table::
   :header-rows: 1

   * - Net
     - To VDD and VSS, fF
     - To other nets, fF
     - Total, fF
     - Total at f55028b, fF
   * - a1p, a1n
     - 1.5, 2.5
     - 3.3, 3.1
     - 4.8, 5.6
     - 7.1, 7.1
   * - a2p, a2n
     - 1.3, 1.3
     - 3.1, 2.7
     - 4.3, 4.1
     - 5.0, 4.5
   * - a3p, a3n
     - 1.2, 1.1
     - 1.5, 1.6
     - 2.8, 2.7
     - 3.0, 2.8
   * - left, right
     - 4.1, 4.4
     - 3.2, 3.4
     - 7.3, 7.8
     - 10.4, 10.0
   * - single, mirror
     - 3.3, 3.2
     - 1.7, 0.9
     - 5.0, 4.1
     - 5.6, 6.1
   * - middle
     - 3.8
     - 2.7
     - 6.5
     - 7.7
   * - Q, QB
     - 5.4, 2.9
     - 2.3, 2.4
     - 7.7, 5.3
     - 6.6, 7.0
   * - a1tail, a2tail, a3tail, tail
     - 10.9, 8.8, 5.0, 7.6
     - 12.3, 8.7, 4.1, 5.7
     - 23.2, 17.5, 9.0, 13.3
     - 26.2, 17.3, 9.4, 13.3

Part of each figure is the devices' own Metal1 strips. The plan's budget of 3 fF on each signal
node is met only on a3p and a3n, and the extraction adds 0.065 to 0.105 ns to the delay against
0.07 ns budgeted. The largest shares at slow_hot are those of single and mirror, of the first
and second preamplifier outputs, and of left and right, each worth 28 to 39 ps if its wire were
zero on the cell of attempt 5.7 (page "Design failures").

.. list-table::
   :header-rows: 1

   * - Cell
     - Area, um2
     - Extracted wiring, fF
     - DRC, LVS
     - Farthest N+Activ from a substrate tie, um
   * - juradm_rc
     - 2922
     - 124
     - pass
     - no N+Activ
   * - juradm_ota
     - 2515
     - 93
     - pass
     - 12.5
   * - juradm_cmp
     - 6109
     - 255
     - pass
     - 18.7

The figures come from CI b446a60, the first three from its run of signoff/juradm_core.toml and
the last from its ``make latchup`` (at most 20 um). Density and antenna rules were not run.

.. figure:: layout_juradm_rc.png

   juradm_rc, drawn by layout/juradm_layout.py.

.. figure:: layout_juradm_ota.png

   juradm_ota, drawn by layout/juradm_layout.py.

.. figure:: layout_juradm_cmp.png

   juradm_cmp, drawn by layout/juradm_layout.py.

Changes from the 3.3 V design
-----------------------------

The loop descends from the asynchronous delta modulator of W. Hussain, "Providing
Bi-Directional, Analog, and Differential Signal Transmission Capability to an Electronic
Prototyping Platform" (PhD thesis, Polytechnique Montréal, 2015), chapter 6. That design was
built in 0.13 um CMOS on 3.3 V thick-oxide devices for a 2 MHz band, and its output was sent
through the digital interconnect of a prototyping platform. juradm changes it as follows.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Change
     - Reason
   * - 1.2 V thin-oxide sg13_lv devices in place of 3.3 V I/O devices (section 6.4.2)
     - The receiver's baseband runs on the core supply, so no level shifter is needed after
       the modulator. The input pairs then see a common mode of only 0.54 V at the slow
       corner, so both pairs are NMOS.
   * - An active-RC integrator around a virtual ground at VCM, in place of an amplifier
       that compares the input with an RC low-pass of the output (sections 6.3.1 and 6.4.2)
     - In the thesis the amplifier's inputs follow the signal, so it needs complementary
       input pairs for a rail-to-rail range, and the change of its gain and pole over the
       common mode cost 6 to 10 dB of SNDR at large inputs (section 6.4.3). Complementary
       pairs do not fit in 1.08 V. Here the OTA's inputs stay at VCM whatever the input, and
       the input range is set by the ratio of Rin to Rfb.
   * - A hysteretic comparator in place of a digital buffer as the quantizer
     - The thesis sets the oscillation by the phase of its loop filter and the buffer's delay
       (section 6.3.2). A hysteresis sets f0 by a threshold, so the limit cycle can be
       budgeted over the corners by T0 above, and a constant loop delay only widens the
       effective hysteresis.
   * - A 4 MHz band and a 20 to 70 MHz limit cycle, against a 2 MHz band and about 100 MHz
       (section 6.3.3)
     - The band is twice as wide. The thesis kept its limit cycle below what its interconnect
       could carry. Here OUT drives one standard-cell input, and the window is set by the
       comparator's delay at the slow corners and by the reconstruction filter at the lowest
       limit cycle.
   * - cap_cmim for Cint, the compensation and the VCM filter
     - The thesis used nMOS varactors because its upper metals carried the interconnect
       (section 6.4.2), and their nonlinearity was its main source of distortion at large
       inputs (section 6.4.3). MIM capacitors are linear.
   * - No pulse-width-preserving transmission stage
     - The thesis turned both edges into one-shot pulses and rebuilt the bit stream with a
       toggle flip-flop so that a long chain of buffers kept the pulse widths (section
       6.4.1). juradm drives one cell on the same chip. The only path difference left is
       that between OUT and FB, which the datasheet reports as part of the offset.
   * - VCM from a ratiometric divider with capacitors to both rails
     - The feedback swings rail to rail, so full scale follows VDD. A VCM that follows VDD/2
       at high frequency as well makes supply ripple cancel. The thesis traced its measured
       loss of SNDR to supply noise from a shared output buffer (section 6.5.1), which the
       benches here do not simulate.
   * - Beta-multiplier bias with start-up
     - Every pair's gm tracks one rppd resistor over the corners, and the loop must start
       on a slow supply ramp.
   * - A VGS/R bias of the comparator's own
     - At 1.08 V and -40 C the beta multiplier gives 0.6 of its tt current, and the
       comparator's delay at the slow corners sets the limit cycle window and the delay row.
       A current that rises at the cold corner holds the comparator's speed there, while the
       OTA keeps the PTAT bias that its gm needs.
