#!/usr/bin/env python3
"""Power-up and setup and hold of the real-number model at one corner, in Icarus."""

import argparse
import os
import pathlib
import re
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import model  # noqa: E402

BENCH = ROOT / "model" / "timing_bench.sv"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    args = parser.parse_args(argv)

    if os.environ.get("SIGNOFF_DIR"):
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = pathlib.Path(tempfile.mkdtemp(prefix="model_timing_"))
    parameters = model.setup_hold(args.corner)
    figures = model.simulate(BENCH, folder, parameters, ["checks", "wrong"])

    for line in (folder / "timing_bench.log").read_text().splitlines():
        if re.match(r"wrong \S+:", line):
            print(line, file=sys.stderr)
    print(f"timing_checks = {figures['checks']:.0f}")
    print(f"timing_wrong = {figures['wrong']:.0f}")
    if figures["checks"] == 0 or figures["wrong"] != 0:
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except model.ModelError as error:
        print(f"model_timing: {error}", file=sys.stderr)
        sys.exit(1)
