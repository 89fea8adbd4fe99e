#!/usr/bin/env python3
"""Fine-stage DNL from ring crossings and sampler offsets printed by fine_dnl.sp."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools import measure  # noqa: E402

# offset search of the deck: six halvings of 100 mV
SEARCH_FROM, SEARCH_TO, RESOLUTION = -0.05, 0.05, 0.1 / 2**6


def read_run(log):
    """Crossings, slopes, the six sampler offsets and the period of one run log of fine_dnl.sp."""

    def value(name):
        return measure.read_printed(log, name)

    edges = [value(f"tfall{k}") for k in range(6)] + [value(f"trise{k}") for k in range(6)]
    slopes = [value(f"sfall{k}") for k in range(6)] + [value(f"srise{k}") for k in range(6)]
    period = value("tnext") - edges[0]
    if value("unfinished_decisions") != 0:
        raise measure.MeasureError("an offset search decision did not finish")
    offsets = [measure.search_offset(value(f"search_low{k}"), value(f"search_high{k}"), SEARCH_FROM,
                                     SEARCH_TO, RESOLUTION) for k in range(6)]
    return edges, slopes, offsets, period


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"

    # read crossings, slopes and search brackets
    edges, slopes, offsets, period = read_run(log)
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
