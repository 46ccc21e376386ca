"""The ctrl bench: cph_ctrl's self-checking bench and its reset test, compiled and run in Icarus.

tb/cph_ctrl_tb.sv runs the real-number pipeline model (ideal parameters) into cph_ctrl and compares
its code and valid with the code law of the model's own digits, sample by sample; it prints
failures and codes_checked (distinct codes compared). tb/cph_ctrl_reset_tb.sv prints reset_unknown
(looks at code and valid that found an x or z, from the first time rst_n is low). The logic has no
corners: this bench is run once.

Printed: failures, codes_checked, reset_unknown. A compile or run error, or a missing line, ends
the bench with exit status 1.

    python3 -m cadphlog.ctrl [--out DIR]     # default $SIGNOFF_DIR, else build/ctrl
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = [ROOT / "rtl" / "cph_ctrl.sv", ROOT / "rtl" / "cph_pipeline_model.sv"]
BENCHES = {  # bench file: the figures it must print
    "cph_ctrl_tb": ["failures", "codes_checked"],
    "cph_ctrl_reset_tb": ["reset_unknown"],
}
LINE = re.compile(r"^([a-z_][a-z_0-9]*) = (-?\d+)$")


class BenchError(RuntimeError):
    """A bench that did not compile, did not run to its end, or left out a figure."""


def figures_of(text, wanted, what="bench"):
    """{name: int} of the wanted 'name = number' lines; each must appear exactly once."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match and match.group(1) in wanted:
            if match.group(1) in found:
                raise BenchError(f"{what}: {match.group(1)} printed twice")
            found[match.group(1)] = int(match.group(2))
    missing = [name for name in wanted if name not in found]
    if missing:
        raise BenchError(f"{what}: no line for {', '.join(missing)}")
    return found


def run_bench(name, folder, rtl=RTL):
    """Compile tb/NAME.sv with the RTL and run it; its figures and its whole output."""
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}.vvp"
    sources = [str(ROOT / "tb" / f"{name}.sv")] + [str(p) for p in rtl]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + sources, capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not image.is_file():
        raise BenchError(f"{name}: iverilog failed (exit {done.returncode}): {done.stderr.strip()[:400]}")
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{name}: vvp failed (exit {done.returncode}); see {folder / (name + '.log')}")
    if "$finish called" not in done.stdout + done.stderr:
        raise BenchError(f"{name}: the bench did not reach its end")
    return figures_of(done.stdout, BENCHES[name], name), done.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "ctrl")))
    args = parser.parse_args(argv)
    folder = Path(args.out).resolve()
    try:
        for name in BENCHES:
            values, text = run_bench(name, folder)
            for line in text.splitlines():
                if line.startswith(("FAIL", "UNKNOWN", "#")):
                    print(line if line.startswith("#") else f"# {name}: {line}")
            for key, value in values.items():
                print(f"{key} = {value}", flush=True)
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"# ctrl: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
