#!/usr/bin/env python3
"""Fine-stage DNL from ring crossings and sampler offsets printed by fine_dnl.sp."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools import measure  # noqa: E402

# ramp and clock of the deck
RAMP_START, RAMP_STOP, RAMP_FROM, RAMP_TO = 3.5e-9, 103.5e-9, -0.05, 0.05
CLOCK_FIRST, CLOCK_PERIOD, CLOCK_EDGE = 4e-9, 1e-9, 30e-12


def sampler_offset(decision_time):
    """Differential input at the clock edge that made the first high decision."""
    return measure.ramp_offset(decision_time, CLOCK_FIRST, CLOCK_PERIOD, RAMP_START, RAMP_STOP,
                               RAMP_FROM, RAMP_TO, CLOCK_EDGE)


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"

    # read crossings, slopes and decisions
    def value(name):
        return measure.read_printed(log, name)

    edges = [value(f"tfall{k}") for k in range(6)] + [value(f"trise{k}") for k in range(6)]
    slopes = [value(f"sfall{k}") for k in range(6)] + [value(f"srise{k}") for k in range(6)]
    period = value("tnext") - edges[0]
    offsets = [sampler_offset(value(f"tdecide{k}")) for k in range(6)]
    print("sampler offsets in mV: " + " ".join(f"{offset * 1e3:+.2f}" for offset in offsets))
    print(f"period {period * 1e12:.2f} ps, LSB {period / 12 * 1e12:.3f} ps")

    # worst bin, crossings alone and with offsets
    print(f"dnl_crossings_lsb = {measure.fine_dnl(edges, period):.4f}")
    print(f"dnl_lsb = {measure.fine_dnl(edges, period, offsets + offsets, slopes):.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"post_dnl: {error}", file=sys.stderr)
        sys.exit(1)
