"""The Isq legs' ratios of one isq run through the pipeline model's DNL (DR20), every other stage term ideal.

Post script of the isq deck (benches/isq.sp): reads the run's ratio_lo (400/100) and ratio_hi
(1600/400) from its log, sets Isq = 100 nA, 100 nA x ratio_lo, 100 nA x ratio_lo x ratio_hi in the
model with IL 300 nA, IH 600 nA, no copier error and an exact square law, and puts the ramp of the
dnl bench (Isq_0 .. 16 Isq_0, 64 points a code) through it. The same ratios stand in all eight
stages: a sample's legs are one cph_isq, and the model has one set of parameters. Printed:
isq_dnl_max_lsb, isq_dnl_min_lsb, isq_missing_codes. A missing log, a ratio missing or refused by the
deck (999), or a model that fails ends with exit status 1.

    python3 -m cadphlog.isqdnl [FOLDER]        # FOLDER: the run's folder (default $SIGNOFF_DIR)
"""

import os
import re
import sys
import tempfile
from pathlib import Path

from . import dnl, linearity, model, modelparams


def ratios(log_text):
    """(ratio_lo, ratio_hi): the last value printed under each name."""
    found = {}
    for name in ("ratio_lo", "ratio_hi"):
        values = re.findall(rf"^\s*{name}\s*=\s*(\S+)", log_text, re.M)
        if not values:
            raise ValueError(f"the log prints no {name}")
        try:
            value = float(values[-1])
        except ValueError:
            raise ValueError(f"{name} = {values[-1]!r} is not a number") from None
        if not 2 < value < 8:
            raise ValueError(f"{name} = {value:g}: the deck refused the run or the legs are broken")
        found[name] = value
    return found["ratio_lo"], found["ratio_hi"]


def figures(ratio_lo, ratio_hi, points=dnl.POINTS):
    isq = (100e-9, 100e-9 * ratio_lo, 100e-9 * ratio_lo * ratio_hi)
    with tempfile.TemporaryDirectory() as tmp:
        params = modelparams.write_ideal(Path(tmp) / "params.txt", isq=isq)
        codes = model.codes(dnl.ramp(isq[0], points), params)
    hi, lo, missing, _ = linearity.dnl(codes)
    return {"isq_dnl_max_lsb": hi, "isq_dnl_min_lsb": lo, "isq_missing_codes": missing}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    try:
        if not log.is_file():
            raise ValueError(f"{log}: no such log")
        lo, hi = ratios(log.read_text(errors="replace"))
        out = figures(lo, hi)
    except (ValueError, model.ModelError) as error:
        print(f"# isqdnl: {error}", file=sys.stderr)
        return 1
    for name, value in out.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"# Isq ratios {lo:.5f}, {hi:.5f}; IL, IH, copier and squarer law ideal in the model")
    return 0


if __name__ == "__main__":
    sys.exit(main())
