"""Icarus benches of the trim logic: the self-checking search bench and the reset test."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "lucai_trim.sv"

# source, top module, figure
BENCHES = [
    (ROOT / "benches" / "rtl_bench.sv", "rtl_bench", "failures"),
    (ROOT / "benches" / "rtl_reset.sv", "rtl_reset", "reset_unknowns"),
]


class BenchError(RuntimeError):
    pass


def figure(text, name):
    """The count printed once as "name = N"."""
    values = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{name}: {len(values)} figure lines")
    if not re.fullmatch(r"\d+", values[0].strip()):
        raise BenchError(f"{name}: unreadable value {values[0]!r}")
    return int(values[0])


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def simulate(source, top, folder, rtl=RTL):
    """Compile one bench with the logic and run it; returns what it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"

    build = subprocess.run([tool("iverilog"), "-g2012", "-s", top, "-o", str(image), str(rtl), str(source)],
                           capture_output=True, text=True)
    sys.stderr.write(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed on {Path(source).name} (exit {build.returncode})")

    run = subprocess.run([tool("vvp"), "-n", str(image)], cwd=folder, capture_output=True, text=True)
    sys.stderr.write(run.stderr)
    if run.returncode != 0:
        sys.stderr.write(run.stdout)
        raise BenchError(f"vvp failed on {top} (exit {run.returncode})")
    return run.stdout


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR") or (argv[1] if len(argv) > 1 else None)
    if not folder:
        print("usage: python -m lucai.rtl FOLDER (or set SIGNOFF_DIR)", file=sys.stderr)
        return 2

    status = 0
    for source, top, name in BENCHES:
        text = ""
        try:
            text = simulate(source, top, folder)
            figure(text, name)
        except BenchError as error:
            # A figure from a run that failed must not reach the table
            sys.stderr.write(text)
            print(f"{top}: {error}", file=sys.stderr)
            status = 1
            continue
        sys.stdout.write(text)
        sys.stdout.flush()
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
