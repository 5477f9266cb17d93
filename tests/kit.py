import os
from pathlib import Path

import numpy as np

KIT = Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined")


def selected_corners(corners):
    # CAMIS_CORNERS=all or a comma list; the default run is tt alone
    wanted = os.environ.get("CAMIS_CORNERS", "tt").strip()
    names = list(corners) if wanted == "all" else [n.strip() for n in wanted.split(",") if n.strip()]
    unknown = [n for n in names if n not in corners]
    if unknown:
        raise ValueError(f"unknown corner in CAMIS_CORNERS: {unknown}")
    return names


def passives_lines(kind):
    if kind == "typical":
        return ""
    return "\n".join(f".include {KIT}/continuous/parameters_{part}_{kind}.spice" for part in ("cap", "res"))


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 10:
        raise ValueError(f"{path}: too few lines")
    names = lines[0].split()
    rows = [line.split() for line in lines[1:]]
    if any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path}: ragged rows")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite values")
    return {name: data[:, i] for i, name in enumerate(names)}
