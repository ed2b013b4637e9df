# juradm

juradm is an asynchronous delta modulator for IHP SG13G2. It digitizes one I or Q channel of
a low-IF receiver into a single clockless bit whose duty cycle follows the input, and a
low-pass filter after it recovers the signal. It runs from 1.08 to 1.32 V on sg13_lv devices
over -40 to 85 C, and aims at 46 dB SNDR over a 4 MHz band with a 1 MHz tone at -6 dBFS.

```
             Rin                 Cint
  VIN ─50Ω─/\/\/─┬───────────────||───────────┐
                 X (virtual ground)           │
                 ├─(−)                        │
  VCM ───────────┼─(+) OTA ───────────────────┴─ VINT ─(+) CMP ─ Q ──┬─ inv ─ OUT
                 │                        VCM ─(−)        └─ QB ─┐   │
                 └──/\/\/── FB ◄── DRV (inverter) ◄──────────────┘   │
                    Rfb                                              │
  BIAS: beta multiplier with start-up → VBP, VBN (OTA);  VGS/R loop with start-up → VBPC, VBNC (CMP)
        rppd divider → VCM
```

The input and the rail-to-rail feedback FB sum their currents into the integrator at X,
which the OTA holds at VCM = VDD/2. The hysteretic comparator flips each time the
integrator output VINT reaches VCM ± h, so the loop oscillates, and over one period

    2α/T - 1 = (Rfb/Rin) · (VIN - VCM) / (VDD/2)

with α the time OUT is high. Full scale is VDD/2 peak, ratiometric to the supply. The datasheet
in [doc/datasheet.rst](doc/datasheet.rst) gives the ports, the operating conditions and the
curves.

Two channels form the I/Q pair juradm_iq (spice/juradm_iq.spice). Each channel is a whole
juradm with its own bias and VCM divider, so the two share only the supply, on which the pair
carries 10.1 pF of cap_cmim decoupling. Their gains differ only by the mismatch of each
channel's Rfb/Rin and driver, so the image that the pair leaves on the wanted signal follows
from that mismatch.

```
          ┌──────────────────── juradm_iq ────────────────────┐
  VINI ───┤ juradm, channel I (own bias and VCM divider) ├──── OUTI, VCMI
  VINQ ───┤ juradm, channel Q (own bias and VCM divider) ├──── OUTQ, VCMQ
  VDD ────┤──┬─────── both channels                           │
          │ ═╪═ 10.1 pF cap_cmim                              │
  VSS ────┤──┴─────── both channels                           │
          └───────────────────────────────────────────────────┘
```

| Cell | Port | Direction | Function |
|---|---|---|---|
| juradm | VIN | input | baseband input, centred on VDD/2, full scale VDD/2 peak, into Rin (60 kOhm) |
| juradm | OUT | output | one-bit output, rail to rail, for one standard-cell input |
| juradm | VCM | output | the channel's VDD/2, for the common mode of the stage ahead, no DC load |
| juradm | VDD, VSS | supply | 1.08 to 1.32 V, ground |
| juradm_iq | VINI, VINQ | input | baseband I and Q, each as VIN of its channel |
| juradm_iq | OUTI, OUTQ | output | each channel's OUT |
| juradm_iq | VCMI, VCMQ | output | each channel's own VCM, no DC load |
| juradm_iq | VDD, VSS | supply | shared by both channels and the decoupling |

## Results

Every figure comes from `.ci/run` on a clean clone at commit b446a60 (`signoff run` on
signoff/juradm.toml and signoff/juradm_core.toml, run "CI b446a60"). "Extracted" means that
juradm_cmp, juradm_ota and juradm_rc were simulated from the extraction of their layouts, with
the bias and driver as schematics with estimated wire loads. signoff's own table calls such
mixed runs "on the schematic". "Model" means the event-driven model of the loop, whose
parameters the model bench measures at each corner on block decks of the same netlists. Its
noise is an estimate from .noise.

| Row | Limit | View | Run | tt | slow | slow_hot | fast | Status |
|---|---|---|---|---|---|---|---|---|
| Idle limit cycle f0 (MHz) | 20 to 70 | extracted | CI b446a60 | 38.1 | 32.1 | 26.8 | 54.9 | met |
| Comparator delay at 10 mV (ns) | at most 1.0 | extracted | CI b446a60 | 0.73 | 0.83 | 0.89 | 0.62 | met |
| Comparator delay, worst of 30 mismatch samples (ns) | at most 1.0 | extracted | CI b446a60 | 0.76 | | 0.92 | | met (project row) |
| Offset sigma, 30 mismatch samples (mV) | at most 4.0 | extracted | CI b446a60 | 2.68 | | | | met |
| OTA phase margin (deg) | at least 55 | extracted | CI b446a60 | 79.2 | 84.1 | 85.5 | 69.6 | met |
| Oscillating after VDD crosses 1.08 V (us) | at most 2.0 | extracted | CI b446a60 | 0 | 0.07 | 0 | 0.06 | met |
| Power (mW) | at most 1.2 | extracted | CI b446a60 | 1.06 | | | | met |
| SNDR, 1 MHz at -6 dBFS, transistors (dB) | at least 46 | extracted | CI b446a60 | 76.8 | 71.5 | 71.0 | 73.6 | met |
| Bias start-up (us) | at most 1.0 | schematic | CI b446a60 | 0.12 | 0.21 | 0.16 | 0.09 | met |
| SNDR, 1 MHz at -6 dBFS (dB) | at least 46 at the slow corners | model | CI b446a60 | 60.3 | 60.2 | 56.4 | 64.0 | met |
| Model f0 against transistors (%) | at most 10 | model | CI b446a60 | 1.3 | 2.1 | 1.3 | 1.5 | met |
| Pair: gain difference, worst of 30 mismatch samples (%) | at most 1.0 | extracted | CI b446a60 | 0.84 | | | | met (project row) |
| Pair: least Rfb/Rin difference, 30 samples (ppm) | at least 0.1 | extracted | CI b446a60 | 2.1 | | | | met (project row) |
| Pair: SNDR of I and of Q, 1 MHz at -6 dBFS (dB) | at least 46 | extracted | CI b446a60 | 71.8, 74.6 | | 69.3, 71.2 | | met (project rows) |
| Pair: image rejection, no mismatch (dB) | at least 45 | extracted | CI b446a60 | 88.6 | | 91.3 | | met (project row) |
| Pair: pull of Q as a fraction of the detuning | at most 0.1 | extracted | CI b446a60 | 0.025 | | | | met (project row) |
| Pair: crosstalk and largest in-band spur of OUTQ (dBFS) | at most -60 | extracted | CI b446a60 | -84.2, -84.0 | | | | met (project rows) |

The comparator meets the design target of 0.90 ns at every corner on the extraction, and its
delay holds at the five crossings of the ranges (0.71 to 0.80 ns, doc/crossings.rst). The same
30 mismatch draws run at tt and at slow_hot, where the worst gives 0.921 ns, 7.9% under the
limit. On the schematic it takes 0.781 ns at slow_hot, so the layout adds 0.105 ns there. With no
mismatch the loop's offset is -0.03 mV at tt, because the OTA's drive is sized for its sink's
current and OUT is taken from FB.

The I/Q pair's gain difference has a sigma of 0.288% over its 30 samples, which gives 56.9 dB of
image rejection at 1 sigma from gain alone and 47.6 dB at the worst sample. Both channels of the
pair draw 2.11 mW at tt. The datasheet's section "I/Q pair" gives the pair's figures and their
runs.

In CI b446a60 signoff/juradm_core.toml ended SIGNOFF PASS and signoff/juradm.toml SIGNOFF OPEN,
because the pair's planted coupling fault is a listed miss. Leaving out the VCM divider of
channel Q and feeding it from VCMI raises the pull to 0.092, just inside its 0.1 limit, so
iq_idle does not catch it, and [signoff/pending](signoff/pending) lists it with the reason
(doc/failures.rst). Every other planted fault is caught. Rin at half length drops the model's
SNDR to 26.5 dB at slow and 26.2 dB at slow_hot, the Miller capacitor on the mirror diode fails
the phase margin, the comparator bias without its start-up injector fails bias_start at every
corner, and a crossed common-centroid unit fails LVS. bias_up releases both bias loops from
their zero-current operating point, which a transient from a `uic` start cannot replace. DRC and
LVS pass on the three drawn cells, and every part of their N+Activ outside NWell lies within
20 um of a substrate tie (`make latchup`, 18.7 um at the worst, on juradm_cmp).

The CI of 207bb85 (landed) and of c23f281 ran as `.ci/run` on clean clones with an empty HOME,
on one machine in one session, one after the other (`make ci-time LANDED=207bb85`). The new run
took 107.5 CPU-minutes and 26.5 minutes, against 107.6 and 24.9, so it takes 1.00 of the landed
run's CPU time (doc/ci_time.rst). The slowest bench is comp_step at 26.1 CPU-minutes over 64
runs, and the pair's benches and its fault take 27.6 CPU-minutes. CI c23f281 gave every figure
of CI b446a60 to the digits that the sign-off writes, because the commits between them change
comments and documents only. CI b446a60 ran once before, alone, in 97.5 CPU-minutes and 23.1
minutes.

| juradm_rc | juradm_ota | juradm_cmp |
|---|---|---|
| ![juradm_rc](doc/layout_juradm_rc.png) | ![juradm_ota](doc/layout_juradm_ota.png) | ![juradm_cmp](doc/layout_juradm_cmp.png) |

## Running it

You need ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`, Python 3.11 with pip,
GNU make, and the sign-off command `signoff`, which is a tool this project needs and does not
contain. Its last line is the verdict, and only `SIGNOFF PASS` means that the design is
signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending.

The main job builds the sizing tables and signs off the design, printing the table of results:

    make tables signoff

The tests of the measurement code run with:

    make test

Both commands first install the Python packages of requirements.txt, and `patch` from
Debian's packages where it is missing, because the sign-off plants its faults with it. The
main job ends with the results table of each configuration. CI runs `.ci/run`, which installs
the system packages it uses, then runs `make tables`, `make test` and `make signoff`.

While you work on one block, run its bench at one corner without the mismatch samples:

    make sim BENCH=ota_loop CORNER=slow

`make layout` draws juradm_rc, juradm_ota and juradm_cmp into build/gds/CELL.gds with
layout/juradm_layout.py, which makes every device from the PDK's KLayout PCells and reads
every size and net from spice/. `make signoff` runs it first, because the sign-off simulates
the extraction of those three cells, and then `make latchup`, which measures on each drawn cell
the distance from every part of N+Activ outside NWell to the nearest substrate tie and fails
above the 20 um of the kit's rule LU.b. The sign-off's DRC runs the kit's deck, which judges
that rule for each shape as a whole. `make layout-pictures` redraws the pictures under doc/,
and `make net-capacitance` prints the wire capacitance of each comparator net from its
extraction.

`make ci-time LANDED=COMMIT` clones the project at COMMIT and at HEAD into CI_TIME_DIR (by
default /tmp/juradm-ci-time), runs `.ci/run` in each with an empty HOME, one after the other,
and writes doc/ci_time.rst: the CPU and wall time of both whole runs, their ratio, and the CPU
time of each bench from the run folders. Keep the machine otherwise idle while it runs.

The model bench (`python3 -m juradm.model_bench`, bench model of signoff/juradm.toml) runs
the block decks of tb/model/ at each corner through the header and netlist that signoff
writes: the comparator's trip points and its delay at 2, 5 and 12 mV/ns, the driver delays,
Rin, Rfb and Cint, the OTA's gain and bandwidth with Cint as its load, .noise of the input
network and of the comparator, and an idle run of the whole loop. It then runs the model of
juradm/model.py and prints f0 of both, their difference, and the model's SNDR and HD3.

Runs outside CI write generated pages and pictures under doc/. `make datasheet
SIGNOFF_RUN=FOLDER` reruns the long records (the model from -60 to 0 dBFS at each corner, and
loop_sine at -20 and 0 dBFS at tt, in doc/long_records.rst), the DC sweep of loop_idle at tt,
the schematic runs at the four corners, and redraws every curve of the datasheet from them and
from the sign-off run in FOLDER.

`make iq-records JOBS=N` runs iq_tone on the I/Q pair at tt with ten mismatch samples and at
five input levels, and writes the figures of every run, failures too, with its commit and CPU
time to doc/iq_records.rst, and the spectra of both outputs to doc/iq_spectrum.png.

Two more runs stay outside CI and write generated pages under doc/. `make headroom` prints the
headroom of every pair, tail and mirror of the comparator and the OTA on the schematic at the
four corners (doc/headroom.rst). `make crossings` runs each block's shortest bench at the five
crossings of the specification's ranges (doc/crossings.rst).

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, the top cell juradm and the I/Q pair juradm_iq |
| tb/ | ngspice testbenches, one for each deck bench of signoff/juradm.toml, and the model bench's block decks in tb/model/ |
| juradm/ | raw-file reader, edge times, duty, SNDR, the post scripts of the loop benches, the event-driven model and its bench |
| sizing/ | gm/ID and inverter delay sweeps, their generator and the generated tables |
| layout/ | the gdstk layout script, its KLayout PCell helper, the latch-up check, the net capacitance table and the picture script |
| design/ | the configuration of the crossings, which CI does not run |
| signoff/ | the sign-off configurations (juradm, and juradm_core for the drawn blocks), the locked limits and the pending list |
| tests/ | pytest tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet, design review, the log of design failures, the crossings and headroom pages and the layout pictures |

## Sizing tables

`sizing/build_tables.py` sweeps an sg13_lv NMOS and PMOS of 10 um width over gate voltage and
length at each corner of signoff/juradm.limits.toml, and an inverter behind a shaping stage over
widths and loads. It writes `sizing/tables/gmid_{nmos,pmos}_CORNER.csv` and `inverter_CORNER.csv`, which
are generated files and are committed with their generator. Each device in spice/ names the
table entry that set its size. `python3 sizing/lookup.py nmos slow --l 1 --gmid 20` prints the
entry nearest to a gm/ID.
