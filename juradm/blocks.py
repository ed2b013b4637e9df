"""Block decks of the model bench"""

import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import edges, post, rawfile
from .model import LoopParameters

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "tb" / "model"
PARENTS = (ROOT / "spice" / "juradm.spice",)
STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
BOLTZMANN = 1.380649e-23

# Ramp slopes of the comparator deck, in mV/ns
SLOPES = (2, 5, 12)

# Noise band of the input network
NOISE_START_HZ = 1e3
NOISE_STOP_HZ = 4e6
RESISTOR_NOISE_TOLERANCE = 0.2

# Idle window of the loop deck
LOOP_SETTLE = 0.6e-6
LOOP_STOP = 1.0e-6


class BlockError(RuntimeError):
    """A block deck that failed to run, or a figure that it did not give."""


@dataclass(frozen=True)
class Deck:
    name: str
    figures: tuple
    parents: bool = False
    noise: bool = False
    low: tuple = ()


COMPARATOR = Deck("comparator", (
    "trip_high_mv", "trip_low_mv", "vcm_v",
    *(f"delay_{edge}_{slope}_ns" for slope in SLOPES for edge in ("rise", "fall")),
    "fb_rise_ns", "fb_fall_ns", "out_rise_ns", "out_fall_ns", "fb_high_mv", "fb_low_mv",
    "preamp_gain", "comparator_noise_uv",
), noise=True, low=("q_op_v", "q_slow_v", "q_ramp_v", "q_noise_v"))
INTEGRATOR = Deck("integrator", ("r_in_kohm", "r_fb_kohm", "vcm_v", "x_v", "c_int_pf", "ota_a0_db", "ota_gbw_mhz",
                                       "ota_gbw_light_mhz"))
NOISE = Deck("noise", ("noise_input_uv", "noise_resistors_uv"), noise=True)
LOOP = Deck("loop", (), parents=True)
ALL_DECKS = (COMPARATOR, INTEGRATOR, NOISE, LOOP)

# Names that two decks print, kept apart by the deck's name
SHARED = {"vcm_v"}

_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
_ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line, ignored|^\s*Undefined parameter|"
    r"Unable to open|Could not find include file|^\s*Too (few|many) parameters for subcircuit|failed!\s*$", re.I)


def deck_copy(deck, folder, header, netlist, pdk_root):
    """Write the deck with the corner's header, the netlist and the standard cells after its title."""
    text = (DECKS / f"{deck.name}.spice").read_text()
    title, _, body = text.partition("\n")
    includes = [header, netlist, Path(pdk_root) / STANDARD_CELLS]
    if deck.parents:
        includes += list(PARENTS)
    lines = [title, *(f'.include "{path}"' for path in includes), body]
    path = Path(folder) / f"model_{deck.name}.spice"
    path.write_text("\n".join(lines))
    return path


def run_ngspice(path):
    """Run one deck in its own folder, one thread. Returns (exit code, log text)."""
    done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", path.name], cwd=path.parent,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    path.with_suffix(".log").write_text(done.stdout)
    return done.returncode, done.stdout


def parse(text, deck, returncode=0, vdd=None):
    """Figures of one deck's log, each a finite number; anything else raises BlockError.

    A deck whose operating points may need ngspice's transient fallback names the nets in
    deck.low, and each must sit within a tenth of vdd of ground, so a latch left metastable fails.
    """
    if returncode != 0:
        raise BlockError(f"{deck.name}: ngspice exited with code {returncode}")
    for line in text.split("\n"):
        if _ERROR.search(line):
            raise BlockError(f"{deck.name}: ngspice error: {line.strip()[:200]}")
    # A failed operating point silently becomes a transient one and can leave the latch metastable.
    if re.search(r"transient op", text, re.I) and not deck.low:
        raise BlockError(f"{deck.name}: an operating point converged only through the transient fallback")
    if deck.noise and ("Using KLU" in text or "Using SPARSE" not in text):
        raise BlockError(f"{deck.name}: the noise analysis did not run on the sparse solver")

    # Take the last value printed under each name.
    printed = {}
    for line in text.split("\n"):
        match = _FIGURE.match(line)
        if match:
            printed[match[1].lower()] = match[2]
    figures = {}
    for name in deck.figures + deck.low:
        if name not in printed:
            raise BlockError(f"{deck.name}: figure {name} is missing")
        try:
            value = float(printed[name])
        except ValueError:
            raise BlockError(f"{deck.name}: figure {name} is not a number: {printed[name]!r}") from None
        if not math.isfinite(value):
            raise BlockError(f"{deck.name}: figure {name} is {printed[name]}")
        figures[name] = value

    # Check the latch state at each operating point
    for name in deck.low:
        if vdd is None:
            raise BlockError(f"{deck.name}: no supply given to check {name}")
        value = figures[name]
        if abs(value) >= 0.1 * vdd:
            raise BlockError(f"{deck.name}: {name} is {value:.4g} V, not low; the latch may be metastable")
    return figures


def idle_frequency(raw, vdd):
    """f0 of the transistor loop over the whole periods after it has settled, in Hz."""
    try:
        rises, falls = post.output_edges(rawfile.read(raw), vdd)
        _, frequency = edges.duty_frequency(rises, falls, LOOP_SETTLE, LOOP_STOP)
    except (OSError, ValueError) as error:
        raise BlockError(f"loop: {error}") from None
    if not (math.isfinite(frequency) and frequency > 0):
        raise BlockError(f"loop: f0 is {frequency}")
    return frequency


def resistor_noise(r_in, r_fb, temp_c, start=NOISE_START_HZ, stop=NOISE_STOP_HZ):
    """rms noise of Rin and Rfb referred to VIN over the band, as thermal noise alone."""
    kelvin = temp_c + 273.15
    return math.sqrt(4 * BOLTZMANN * kelvin * (r_in + r_in ** 2 / r_fb) * (stop - start))


def check_resistor_noise(figures, temp_c):
    """Raise unless the rppd resistors make their thermal noise in .noise."""
    expected = resistor_noise(figures["r_in_kohm"] * 1e3, figures["r_fb_kohm"] * 1e3, temp_c) * 1e6
    measured = figures["noise_resistors_uv"]
    if abs(measured / expected - 1) > RESISTOR_NOISE_TOLERANCE:
        raise BlockError(f"noise: the summing resistors give {measured:.4g} uV rms against {expected:.4g} uV of "
                         "thermal noise, so the rppd model does not make its noise")
    return expected


def loop_parameters(figures, vdd):
    """LoopParameters of the model from the figures of the block decks."""
    return LoopParameters(
        vdd=vdd,
        r_in=figures["r_in_kohm"] * 1e3,
        r_fb=figures["r_fb_kohm"] * 1e3,
        c_int=figures["c_int_pf"] * 1e-12,
        trip_high=figures["trip_high_mv"] * 1e-3,
        trip_low=figures["trip_low_mv"] * 1e-3,
        delay_slopes=tuple(slope * 1e6 for slope in SLOPES),
        delay_rise=tuple(figures[f"delay_rise_{slope}_ns"] * 1e-9 for slope in SLOPES),
        delay_fall=tuple(figures[f"delay_fall_{slope}_ns"] * 1e-9 for slope in SLOPES),
        fb_rise=figures["fb_rise_ns"] * 1e-9,
        fb_fall=figures["fb_fall_ns"] * 1e-9,
        out_rise=figures["out_rise_ns"] * 1e-9,
        out_fall=figures["out_fall_ns"] * 1e-9,
        fb_high=figures["fb_high_mv"] * 1e-3,
        fb_low=figures["fb_low_mv"] * 1e-3,
        vcm=figures["x_v"],
        ota_gain=10 ** (figures["ota_a0_db"] / 20),
        ota_gbw=figures["ota_gbw_mhz"] * 1e6,
        comparator_noise=figures["comparator_noise_uv"] * 1e-6,
        input_noise=figures["noise_input_uv"] * 1e-6,
    )


class Blocks:
    """Runs the block decks of one corner in one folder."""

    def __init__(self, folder, header, netlist, pdk_root, vdd, temp_c, runner=None, progress=None):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.pdk_root = pdk_root
        self.vdd = vdd
        self.temp_c = temp_c
        self.runner = runner
        self.progress = progress or (lambda message: print(message, file=sys.stderr, flush=True))

    @classmethod
    def from_environment(cls, runner=None, progress=None):
        try:
            return cls(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                       os.environ["PDK_ROOT"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                       runner, progress)
        except KeyError as error:
            raise BlockError(f"{error.args[0]} is not set; run the model bench through signoff") from None

    def run(self, deck):
        path = deck_copy(deck, self.folder, self.header, self.netlist, self.pdk_root)
        returncode, text = (self.runner or run_ngspice)(path)
        return parse(text, deck, returncode, self.vdd)

    def loop_frequency(self):
        # Remove the raw file of an earlier run, so a run that writes none can't pass on it
        raw = self.folder / "loop.raw"
        raw.unlink(missing_ok=True)
        self.run(LOOP)
        return idle_frequency(raw, self.vdd)

    def measure(self):
        """Run every deck. Returns (LoopParameters, block figures, f0 of the transistor loop in Hz, seconds a deck)."""
        figures, seconds = {}, {}
        for deck in (COMPARATOR, INTEGRATOR, NOISE):
            self.progress(f"blocks: running the {deck.name} deck")
            start = time.monotonic()
            figures |= {f"{deck.name}_{name}" if name in SHARED else name: value
                        for name, value in self.run(deck).items()}
            seconds[deck.name] = time.monotonic() - start
            self.progress(f"blocks: {deck.name} deck done in {seconds[deck.name]:.1f} s")
        check_resistor_noise(figures, self.temp_c)

        self.progress("blocks: running the transistor loop")
        start = time.monotonic()
        frequency = self.loop_frequency()
        seconds[LOOP.name] = time.monotonic() - start
        self.progress(f"blocks: loop done in {seconds[LOOP.name]:.1f} s, f0 {frequency / 1e6:.4g} MHz")
        return loop_parameters(figures, self.vdd), figures, frequency, seconds
