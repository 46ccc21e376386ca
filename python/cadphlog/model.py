"""The real-number pipeline model (rtl/cph_pipeline_model.sv) run in Icarus on a list of input currents.

The bench tb/cph_model_ramp_tb.sv reads one current a line, converts each with the model's settled
conversion and writes the eight digits and the code (floor(sum d_k 2^(7-k) + 1/2), clipped), then
"end N". A compile or run error, or an output that is missing, short or garbled, raises ModelError.
"""

import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCES = [ROOT / "rtl" / "cph_pipeline_model.sv", ROOT / "tb" / "cph_model_ramp_tb.sv"]


class ModelError(RuntimeError):
    """The model could not be run, or its output can't be read."""


def parse(text, count):
    """[(digits, code)] from the bench's output for count inputs."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows or rows[-1][:1] != ["end"]:
        raise ModelError("the model's output has no end line (the run stopped early)")
    if rows[-1] != ["end", str(count)] or len(rows) != count + 1:
        raise ModelError(f"the model converted {len(rows) - 1} of {count} currents")
    out = []
    for n, row in enumerate(rows[:-1]):
        try:
            values = [int(v) for v in row]
        except ValueError:
            raise ModelError(f"line {n + 1} of the model's output is garbled: {' '.join(row)!r}") from None
        if len(values) != 9 or any(d not in (0, 1, 2) for d in values[:8]) or not 0 <= values[8] <= 255:
            raise ModelError(f"line {n + 1} of the model's output is garbled: {' '.join(row)!r}")
        out.append((values[:8], values[8]))
    return out


def convert(currents, params=None, folder=None):
    """[(digits d1..d8, code)] of each current (A) through the model; params: a PARAMS file or None (ideal)."""
    currents = [float(i) for i in currents]
    if not currents:
        raise ModelError("no input currents")
    if any(not i > 0 for i in currents):
        raise ModelError("an input current is not positive")
    if params is not None and not Path(params).is_file():
        raise ModelError(f"{params}: no such parameter file")
    with tempfile.TemporaryDirectory(dir=folder) as tmp:
        tmp = Path(tmp)
        (tmp / "currents.txt").write_text("".join(f"{i:.12e}\n" for i in currents))
        defines = [f'-DCPH_IN="{tmp / "currents.txt"}"', f'-DCPH_OUT="{tmp / "codes.txt"}"']
        if params is not None:
            defines.append(f'-DCPH_PARAMS="{Path(params).resolve()}"')
        build = subprocess.run(["iverilog", "-g2012", "-o", str(tmp / "sim.vvp"), *defines, *map(str, SOURCES)],
                               capture_output=True, text=True)
        if build.returncode != 0:
            raise ModelError(f"iverilog failed: {build.stderr.strip() or build.stdout.strip()}")
        run = subprocess.run(["vvp", "-n", str(tmp / "sim.vvp")], capture_output=True, text=True, cwd=tmp)
        log = (run.stdout + run.stderr).strip()
        if run.returncode != 0 or "FATAL" in log.upper() or "ERROR" in log.upper():
            raise ModelError(f"the model failed: {log}")
        out = tmp / "codes.txt"
        if not out.is_file():
            raise ModelError("the model wrote no codes")
        return parse(out.read_text(), len(currents))


def codes(currents, params=None, folder=None):
    """The model's code for each current."""
    return [code for _, code in convert(currents, params, folder)]
