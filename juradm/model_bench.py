"""Model bench of the loop"""

import json
import math
import os
import sys
import time

from . import model
from .blocks import SLOPES, BlockError, Blocks


def progress(message):
    print(message, file=sys.stderr, flush=True)


def block_figures(figures):
    """The block figures that the bench prints, in its units."""
    names = ["r_in_kohm", "r_fb_kohm", "c_int_pf", "trip_high_mv", "trip_low_mv"]
    names += [f"delay_{edge}_{slope}_ns" for slope in SLOPES for edge in ("rise", "fall")]
    names += ["fb_rise_ns", "fb_fall_ns", "out_rise_ns", "out_fall_ns", "fb_high_mv", "fb_low_mv",
              "ota_a0_db", "ota_gbw_mhz", "ota_gbw_light_mhz", "noise_resistors_uv"]
    return {name: figures[name] for name in names}


def run(blocks, corner):
    params, figures, f0_tran, seconds = blocks.measure()

    # Write the parameters beside the run
    record = params.to_dict() | {"corner": corner, "f0_tran_mhz": f0_tran / 1e6}
    (blocks.folder / "model_parameters.json").write_text(json.dumps(record, indent=2) + "\n")
    progress(f"model: parameters written to {blocks.folder / 'model_parameters.json'}")

    # Run the model at zero input
    progress("model: idle limit cycle")
    start = time.monotonic()
    f0_model = model.idle_frequency(params)
    seconds["model_idle"] = time.monotonic() - start

    # Run the model with the tone
    progress("model: 1 MHz tone at -6 dBFS")
    start = time.monotonic()
    tone = model.tone_figures(params)
    seconds["model_tone"] = time.monotonic() - start
    progress("model: done in " + ", ".join(f"{name} {value:.1f} s" for name, value in seconds.items()))

    results = {
        "f0_tran_mhz": f0_tran / 1e6,
        "f0_model_mhz": f0_model / 1e6,
        "f0_err_pct": abs(f0_model / f0_tran - 1) * 100,
        "sndr_db": tone["sndr_db"],
        "hd3_db": tone["hd3_db"],
        "lc_min_mhz": tone["lc_min_mhz"],
        "noise_input_uv": figures["noise_input_uv"],
        "noise_comparator_uv": figures["comparator_noise_uv"],
    }
    results |= block_figures(figures)
    broken = [name for name, value in results.items() if not math.isfinite(value)]
    if broken:
        raise BlockError(f"the model gave no finite {', '.join(broken)}")
    return results


def main():
    try:
        blocks = Blocks.from_environment(progress=progress)
        results = run(blocks, os.environ.get("SIGNOFF_CORNER", ""))
    except (BlockError, ValueError, OSError) as error:
        print(f"Error: model bench: {error}", file=sys.stderr)
        return 1
    print("note: noise_input_uv and noise_comparator_uv are estimates from .noise, because ngspice devices "
          "are silent in transient")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
