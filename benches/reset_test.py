import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl/camis_calibration.sv", ROOT / "benches/calibration_reset_tb.sv"]
FIGURE = re.compile(r"^reset\.unknown_outputs = (\d+)$", re.MULTILINE)


def run(command, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        sys.exit(f"{command[0]} exited with {result.returncode}")
    return result.stdout + result.stderr


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="reset_test_"))
    work.mkdir(parents=True, exist_ok=True)
    image = work / "calibration_reset.vvp"
    run(["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "benches"), "-s", "calibration_reset_tb", "-o", str(image),
         *map(str, SOURCES)], work)
    log = run(["vvp", "-n", str(image)], work)
    (work / "reset_test.log").write_text(log)
    found = FIGURE.search(log)
    if not found:
        sys.stderr.write(log)
        sys.exit("no reset.unknown_outputs line in the simulation log")
    print(f"unknown_outputs = {found.group(1)}")


if __name__ == "__main__":
    main()
