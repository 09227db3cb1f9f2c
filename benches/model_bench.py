#!/usr/bin/env python3
"""Model of errors and noise at one corner"""

import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "model"))
from blocks import RANGES, BlockError  # noqa: E402
from parameters import corner_blocks  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from sulcus_model.model import dynamic_range  # noqa: E402

PHASES = 4

# The slow corners' full scale lies about 1 dB above the specified one, so the sweep runs past it.
# It starts low enough to find the peak of a loop that overloads early, and the floor levels lie
# below it.
PEAK_LEVELS = np.arange(-24.0, 4.01, 0.5)
FLOOR_LEVELS = np.arange(-60.0, -29.9, 5.0)


def say(text):
    print(text, file=sys.stderr, flush=True)


def main():
    start = time.process_time()
    corner, figures = corner_blocks(report=say)
    for name, values in figures.items():
        for key, value in values.items():
            print(f"{key}_{name} = {value:.6g}")

    for name, blocks in corner.items():
        setting = RANGES[name]
        osr = setting["fclk"] / (2 * setting["band"])
        say(f"model: sweeping the {name} range")
        result = dynamic_range(blocks, osr, phases=PHASES, peak_levels=PEAK_LEVELS,
                               floor_levels=FLOOR_LEVELS)
        print(f"peak_dbfs_{name} = {result.peak_dbfs:.2f}")
        print(f"zero_db_dbfs_{name} = {result.zero_db_dbfs:.2f}")
        print(f"dr_{name}_db = {result.dr_db:.2f}")
    say(f"model: done in {time.process_time() - start:.1f} s of this process's CPU")


if __name__ == "__main__":
    try:
        main()
    except (BlockError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
