import math
import os
import sys
from pathlib import Path

LOW_HZ = 0.46e9
HIGH_HZ = 2.2e9
CENTRE_DB = 6.0
MODES = ("high", "medium", "low")
PAIRS = (("hm", "high", "medium"), ("ml", "medium", "low"))
SPOTS = (("0g46", 0.46e9), ("1g", 1e9), ("2g2", 2.2e9))


class BandError(Exception):
    pass


def read_gains(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise BandError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise BandError(f"{path.name} is not text") from None
    gains = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            frequency, gain = (float(field) for field in fields)
        except ValueError:
            raise BandError(f"{path.name} line {number} is not a frequency and a gain: {line.strip()!r}") from None
        if not (math.isfinite(frequency) and math.isfinite(gain)):
            raise BandError(f"{path.name} line {number} holds a value that is not finite")
        gains.append((frequency, gain))
    if not gains:
        raise BandError(f"{path.name} holds no gains")
    return gains


def farthest(low, high):
    # the step that leaves 6 dB first, the larger distance wins and low wins a tie
    return low if abs(low - CENTRE_DB) >= abs(high - CENTRE_DB) else high


def band_steps(gains):
    frequencies = [frequency for frequency, _ in gains["high"]]
    for mode in MODES[1:]:
        if [frequency for frequency, _ in gains[mode]] != frequencies:
            raise BandError(f"the {mode} gain sweep has other frequencies than the high gain sweep")
    if frequencies != sorted(frequencies) or len(set(frequencies)) != len(frequencies):
        raise BandError("the frequencies do not rise")
    if frequencies[0] > LOW_HZ * (1 + 1e-9) or frequencies[-1] < HIGH_HZ * (1 - 1e-9):
        raise BandError(f"the sweep runs from {frequencies[0]:.6g} to {frequencies[-1]:.6g} Hz, not over 0.46 to 2.2 GHz")

    figures = {}
    for pair, upper, lower in PAIRS:
        steps = [(frequency, a - b) for (frequency, a), (_, b) in zip(gains[upper], gains[lower])
                 if LOW_HZ * (1 - 1e-9) <= frequency <= HIGH_HZ * (1 + 1e-9)]
        values = [step for _, step in steps]
        figures[f"step_{pair}_band_min_db"] = min(values)
        figures[f"step_{pair}_band_max_db"] = max(values)
        figures[f"step_{pair}_band_db"] = farthest(min(values), max(values))
        for label, spot in SPOTS:
            near = [step for frequency, step in steps if abs(frequency - spot) <= spot * 1e-6]
            if not near:
                raise BandError(f"the sweep has no point at {spot:.6g} Hz")
            figures[f"step_{pair}_{label}_db"] = near[0]
    return figures


def main(argv):
    if len(argv) != 1:
        raise BandError("usage: bandsteps.py")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    gains = {mode: read_gains(folder / f"steps_{mode}.txt") for mode in MODES}
    for name, value in band_steps(gains).items():
        # ten digits, so that a step a hair past 5 or 7 dB is not printed as the limit itself
        print(f"{name} = {value:.10g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except BandError as error:
        print(f"bandsteps.py: {error}", file=sys.stderr)
        sys.exit(1)
