"""Post step of the rejection bench: the code shift for +-20 mV steps of the reference electrode.

Reads wave.txt from $SIGNOFF_DIR (or the folder given), takes the codes of samples 0..11 (digits.codes),
and the code of each electrode level from its last three samples (the first sample of a level is
its settling one): 0.90 V samples 1..3, 0.92 V samples 5..7, 0.88 V samples 9..11. Prints
code_nominal, code_plus, code_minus and shift_lsb = the larger of |code_plus - code_nominal| and
|code_minus - code_nominal|. A missing, truncated or garbled waveform exits with status 1.
"""

import os
import sys
from pathlib import Path

from . import digits, waveform

LEVELS = {"nominal": range(1, 4), "plus": range(5, 8), "minus": range(9, 12)}


def shift(conversions):
    """{level: code} and the worst shift from [(sample, digits, code)]."""
    by_sample = {n: code for n, _, code in conversions}
    codes = {}
    for name, samples in LEVELS.items():
        missing = [n for n in samples if n not in by_sample]
        if missing:
            raise waveform.WaveformError(f"samples {missing} of the {name} level are not in the waveform")
        codes[name] = digits.settled_code([(n, None, by_sample[n]) for n in samples], last=len(samples))
    worst = max(abs(codes["plus"] - codes["nominal"]), abs(codes["minus"] - codes["nominal"]))
    return codes, worst


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        wave = waveform.read(folder / "wave.txt")
        codes, worst = shift(digits.codes(wave, vdd))
    except (waveform.WaveformError, ValueError) as error:
        print(f"# rejection: {error}", file=sys.stderr)
        return 1
    for name, code in codes.items():
        print(f"code_{name} = {code}")
    print(f"shift_lsb = {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
