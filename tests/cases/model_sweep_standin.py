#!/usr/bin/env python3
"""Stand-in for the model's sweep runner"""

# It takes the arguments of `make -s -C model sweep` and prints the LSB of a ring whose period is
# the sum of the twelve delays in the parameter file, with zero INL. It is no model: the model
# bench's own tests and its runs before the real-number model exists use it.

import math
import sys
from pathlib import Path


def main():
    arguments = dict(argument.split("=", 1) for argument in sys.argv[1:] if "=" in argument)
    if "PARAMS" not in arguments or "OUT" not in arguments:
        sys.exit("stand-in sweep: give PARAMS=file OUT=folder")
    values = {}
    for line in Path(arguments["PARAMS"]).read_text().splitlines():
        text = line.split("#", 1)[0].split()
        if not text:
            continue
        if len(text) != 2:
            sys.exit(f"stand-in sweep: garbled line: {line}")
        values[text[0]] = float(text[1])
    names = [f"delay_{edge}_{k}" for edge in ("rise", "fall") for k in range(6)]
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        sys.exit(f"stand-in sweep: no value for {', '.join(missing)}")
    Path(arguments["OUT"]).mkdir(parents=True, exist_ok=True)
    print("stand-in sweep: LSB from the sum of the delays, no INL")
    print(f"model_lsb_ps = {1e12 * sum(values[name] for name in names) / 12:.6f}")
    print("inl_lsb = 0")
    print("inl_mismatch_lsb = 0")


if __name__ == "__main__":
    main()
