#!/usr/bin/env python3
"""Tail headroom of the ring against the tail's 2 ID/gm from the gm/ID table of the corner."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# ring tail unit, 50 uA in 6 um at L = 0.5 um
TAIL_LENGTH_UM = 0.5
TAIL_DENSITY_UA_UM = 50 / 6


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if not corner:
        raise measure.MeasureError("no corner given (SIGNOFF_CORNER)")

    # read the lowest tail nodes and the table's saturation voltage
    stage = measure.read_printed(folder / "run.log", "tail_min_v")
    closer = measure.read_printed(folder / "run.log", "closer_tail_min_v")
    vdsat = measure.table_vdsat(ROOT / "doc" / "tables" / f"gmid_nmos_{corner}.csv", TAIL_LENGTH_UM,
                                TAIL_DENSITY_UA_UM)
    print(f"stage tail {stage:.4f} V, closer tail {closer:.4f} V, 2 ID/gm {vdsat:.4f} V at {corner}")
    print(f"tail_margin_v = {min(stage, closer) - vdsat:.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"post_ring: {error}", file=sys.stderr)
        sys.exit(1)
