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

## Results

Every figure comes from `.ci/run` on a clean clone at commit bf57fca (`signoff run` on
signoff/juradm.toml and signoff/juradm_core.toml). "Extracted" means that juradm_cmp,
juradm_ota and juradm_rc were simulated from the extraction of their layouts, with the bias
and driver as schematics with estimated wire loads. signoff's own table calls such mixed runs
"on the schematic". "Model" means the event-driven model of the loop, whose parameters the
model bench measures at each corner on block decks of the same netlists. Its noise is an
estimate from .noise.

| Row | Limit | View | tt | slow | slow_hot | fast | Status |
|---|---|---|---|---|---|---|---|
| Idle limit cycle f0 (MHz) | 20 to 70 | extracted | 35.0 | 30.0 | 24.5 | 51.0 | met |
| Comparator delay at 10 mV (ns) | at most 1.0 | extracted | 0.78 | 0.86 | 0.98 | 0.64 | met |
| Comparator delay, 30 mismatch samples (ns) | at most 1.0 | extracted | 0.81 | | | | met (project row) |
| Offset sigma, 30 mismatch samples (mV) | at most 4.0 | extracted | 3.09 | | | | met |
| OTA phase margin (deg) | at least 55 | extracted | 78.0 | 83.2 | 84.5 | 69.2 | met |
| Oscillating after VDD crosses 1.08 V (us) | at most 2.0 | extracted | 0 | 0.07 | 0 | 0.07 | met |
| Power (mW) | at most 1.2 | extracted | 1.06 | | | | met |
| SNDR, 1 MHz at -6 dBFS, transistors (dB) | at least 46 | extracted | 70.1 | 67.0 | 67.6 | 69.4 | met |
| Bias start-up (us) | at most 1.0 | schematic | 0.12 | 0.21 | 0.16 | 0.09 | met |
| SNDR, 1 MHz at -6 dBFS (dB) | at least 46 at the slow corners | model | 60.2 | 60.2 | 56.0 | 63.5 | met |
| Model f0 against transistors (%) | at most 10 | model | 1.9 | 2.7 | 1.8 | 2.2 | met |

The comparator takes its bias from a VGS/R branch of its own, which holds 0.88 of its tt
current at slow, and it is drawn in signal order with its supplies and tails on Metal5 rails.
Its delay also holds at the five crossings of the ranges (0.73 to 0.84 ns, doc/crossings.rst).
The extraction still adds 0.12 ns at slow and 0.14 ns at slow_hot, so slow_hot keeps only 2%
margin under the limit.

signoff/juradm_core.toml ends SIGNOFF PASS. signoff/juradm.toml ends SIGNOFF OPEN, because one
planted fault is a listed miss in [signoff/pending](signoff/pending): with the start-up injector
of the comparator bias left out, the supply resistor of its VGS/R loop still starts it within
the start-up row. The other faults are caught. Rin at half length drops the model's SNDR to
28.0 dB at slow and 22.7 dB at slow_hot, the Miller capacitor on the mirror diode fails the
phase margin, and a crossed common-centroid unit fails LVS. DRC and LVS pass on the three drawn
cells.

That CI run took 29 minutes pinned to five cores of this machine, and 111 CPU-minutes of
simulation by the run folders. The landed run before the shortened records took 143.6
CPU-minutes the same way, so the new run takes 0.77 of it (doc/ci_time.rst). The I/Q pair of the specification's later work is not built yet and stands in
signoff/pending.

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
the extraction of those three cells. `make layout-pictures` redraws the pictures under doc/,
and `make net-capacitance` prints the wire capacitance of each comparator net from its
extraction.

`make ci-time LANDED="FOLDER 'LABEL'" NEW="FOLDER 'LABEL'"` writes doc/ci_time.rst, the CPU
time of each bench in two sign-off runs read from their run folders, with their ratio.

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

Two more runs stay outside CI and write generated pages under doc/. `make headroom` prints the
headroom of every pair, tail and mirror of the comparator and the OTA on the schematic at the
four corners (doc/headroom.rst). `make crossings` runs each block's shortest bench at the five
crossings of the specification's ranges (doc/crossings.rst).

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top cell juradm |
| tb/ | ngspice testbenches, one for each deck bench of signoff/juradm.toml, and the model bench's block decks in tb/model/ |
| juradm/ | raw-file reader, edge times, duty, SNDR, the post scripts of the loop benches, the event-driven model and its bench |
| sizing/ | gm/ID and inverter delay sweeps, their generator and the generated tables |
| layout/ | the gdstk layout script, its KLayout PCell helper and the picture script |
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
