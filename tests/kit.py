import os
from pathlib import Path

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
