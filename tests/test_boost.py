import re
import shlex
import tomllib
from pathlib import Path

from camis import stress

REPOSITORY = Path(__file__).resolve().parents[1]
CELL = REPOSITORY / "cells" / "camis_boost.spice"
BENCH = REPOSITORY / "benches" / "boost.sp"
CONFIG = REPOSITORY / "signoff" / "camis.toml"


def post_options(name):
    """Values of each option in the boost bench's post command."""
    benches = tomllib.loads(CONFIG.read_text())["bench"]
    post = next(bench["post"] for bench in benches if bench["name"] == "boost")
    words = shlex.split(post)
    return [words[index + 1] for index, word in enumerate(words[:-1]) if word == f"--{name}"]


def cell_mos_names():
    names = []
    for line in CELL.read_text().splitlines():
        fields = line.split("$")[0].split()
        if len(fields) > 5 and re.fullmatch(r"sky130_fd_pr__[np]fet_01v8(_lvt)?", fields[5]):
            names.append(fields[0].lower())
    return names


# STRESS CHECK OF THE BOOST BENCH

def test_stress_check_covers_the_booster():
    devices = stress.devices(REPOSITORY / "cells", BENCH, post_options("check"))
    names = [device.name for device in devices]
    assert len(names) == len(set(names))
    assert sorted(names) == sorted([f"xboost.{name}" for name in cell_mos_names()] + ["xclampp", "xclampn"])
    assert {"xboost.xpass", "xboost.xcharge", "xboost.xbotlift", "xboost.xcascode", "xboost.xgatepre"} <= set(names)


def test_boosted_nets_are_terminals():
    devices = stress.devices(REPOSITORY / "cells", BENCH, post_options("check"))
    terminals = {vector for device in devices for _, vector in device.terminals()}
    boosted = post_options("boosted")
    assert boosted == ["gate", "xboost.top"]
    assert {f"v({net})" for net in boosted} <= terminals
