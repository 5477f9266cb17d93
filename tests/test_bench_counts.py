import subprocess
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parent.parent

# bench: (run that the cut shortens, the same run cut short before its first measure)
CUTS = {
    "inl": ("tran 200p 125n", "tran 200p 5n"),
    "trim": ("tran 200p 125n", "tran 200p 5n"),
    "steering": ("tran 200p 90n", "tran 200p 5n"),
}


@pytest.mark.parametrize("bench", sorted(CUTS))
def test_bench_quits_when_a_measure_is_missing(bench, tmp_path):
    whole, cut = CUTS[bench]
    deck = (REPOSITORY / "benches" / f"{bench}.sp").read_text()
    assert deck.count(whole) == 1, f"{bench}.sp no longer runs '{whole}'"
    (tmp_path / f"{bench}_cut.sp").write_text(deck.replace(whole, cut))
    config = tmp_path / "cut.toml"
    config.write_text(f'include = "signoff/camis.toml"\n\n[[bench]]\nname = "{bench}_cut"\n'
                      f'deck = "{tmp_path / (bench + "_cut.sp")}"\n')
    completed = subprocess.run(
        ["signoff", "sim", str(config), f"{bench}_cut", "--corner", "tt", "--schematic", "-j", "1",
         "--out", str(tmp_path / "out")],
        cwd=REPOSITORY, capture_output=True, text=True, timeout=600)
    assert completed.returncode != 0
    assert f"{bench}_cut tt: ngspice: error: only " in completed.stdout, completed.stdout + completed.stderr
    assert "measures landed" in completed.stdout
