import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEVICES = ["m1", "mc", "mn", "mp"]
NAMES = [f"{device}_{figure}" for device in DEVICES for figure in ("vds_mv", "vdsat_mv", "ids_ua", "gm_ms")]
MODES = {0: "high gain", 1: "medium", 2: "low"}
LOCKED_MV = 50
LINE = re.compile(r"headroom (\S+) mode=(\S+): (.*)")

# a ratio outside this band comes from a swapped or wrong column, not from the design,
# because the psp vdss of these devices lies within 0.90 to 1.24 of 2 ids/gm
SQUARE_LAW = (0.7, 1.6)


class HeadroomError(Exception):
    pass


def corner_names(path):
    try:
        config = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise HeadroomError(f"cannot read {path}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise HeadroomError(f"{path} is not valid TOML: {error}") from None
    corners = config.get("corner")
    if not isinstance(corners, list) or not corners or not all(
            isinstance(corner, dict) and isinstance(corner.get("name"), str) for corner in corners):
        raise HeadroomError(f"{path} has no named [[corner]] tables")
    return [corner["name"] for corner in corners]


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise HeadroomError(f"{what} {text!r} is not a number")
    return value


def square_law(figures, device):
    return 2 * figures[f"{device}_ids_ua"] / figures[f"{device}_gm_ms"]


def parse(text, at):
    match = LINE.fullmatch(text.strip())
    if not match:
        raise HeadroomError(f"{at}: garbled, a study line reads 'headroom CORNER mode=N: name=value, ...'")
    corner, mode_text, fields = match.groups()
    mode = number(mode_text, f"{at}: mode")
    if mode not in MODES:
        raise HeadroomError(f"{at}: mode {mode_text} is not 0, 1 or 2")
    where = f"{corner} mode {mode:.0f}"

    figures = {}
    for field in fields.split(","):
        name, equals, value = field.strip().partition("=")
        if not equals or name not in NAMES or name in figures:
            raise HeadroomError(f"{at}: garbled field {field.strip()!r}")
        figures[name] = number(value, f"{at}: {name}")
    if missing := [name for name in NAMES if name not in figures]:
        raise HeadroomError(f"{at}: {where} has no {', '.join(missing)}")

    for device in DEVICES:
        gm = figures[f"{device}_gm_ms"]
        ratio = figures[f"{device}_vdsat_mv"] / square_law(figures, device) if gm > 0 else math.nan
        if not SQUARE_LAW[0] <= ratio <= SQUARE_LAW[1]:
            raise HeadroomError(f"{at}: vdsat of {device.upper()} at {where} is {ratio:.2f} times 2 ids/gm, "
                                f"outside {SQUARE_LAW[0]} to {SQUARE_LAW[1]} (a swapped or wrong column)")
    return corner, int(mode), figures


def read_lines(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise HeadroomError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise HeadroomError(f"{path} is not text") from None

    lines = {}
    for index, line in enumerate(text.splitlines(), 1):
        if not line.startswith("headroom "):
            continue
        corner, mode, figures = parse(line, f"{path}, line {index}")
        if (corner, mode) in lines:
            raise HeadroomError(f"{path}, line {index}: a second line for {corner} mode {mode}")
        lines[corner, mode] = figures
    if not lines:
        raise HeadroomError(f"{path} has no study line (one starting with 'headroom ')")
    return lines


def check_corners(lines, locked, crossings):
    if both := [name for name in locked if name in crossings]:
        raise HeadroomError(f"{', '.join(both)} is both a locked corner and a crossing")
    for corner, mode in lines:
        if corner not in locked + crossings:
            raise HeadroomError(f"corner {corner} is neither a locked corner nor a crossing")
    for corner in locked + crossings:
        if absent := [str(mode) for mode in MODES if (corner, mode) not in lines]:
            raise HeadroomError(f"corner {corner} has no line for mode {', '.join(absent)}")


def meets(margin, locked):
    return margin >= LOCKED_MV if locked else margin > 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lna_headroom.py", description="saturation margins of the LNA signal path")
    parser.add_argument("lines", help="stdout of signoff sim ... headroom")
    parser.add_argument("--limits", default=ROOT / "signoff" / "lna.limits.toml", help="locked corners")
    parser.add_argument("--crossings", default=ROOT / "studies" / "lna_crossings.toml", help="crossings")
    args = parser.parse_args(argv)
    try:
        locked, crossings = corner_names(args.limits), corner_names(args.crossings)
        lines = read_lines(args.lines)
        check_corners(lines, locked, crossings)
    except HeadroomError as error:
        print(f"lna_headroom.py: {error}", file=sys.stderr)
        return 2

    # table
    print("| Corner | Mode | M1 (mV) | MC (mV) | MN (mV) | MP (mV) | Least (mV) | Device | Status |")
    print("|---" * 9 + "|")
    least, misses = {}, []
    for corner in locked + crossings:
        kind = "locked corners" if corner in locked else "crossings"
        for mode, name in MODES.items():
            figures = lines[corner, mode]
            margins = {device: figures[f"{device}_vds_mv"] - figures[f"{device}_vdsat_mv"] for device in DEVICES}
            device = min(margins, key=margins.get)
            found = (margins[device], corner, mode, device.upper())
            least[kind] = min(least.get(kind, found), found, key=lambda item: item[0])
            short = [f"{key.upper()} {value:.1f} mV" for key, value in margins.items() if not meets(value, corner in locked)]
            if short:
                misses.append(f"- {corner} mode {mode}: {', '.join(short)}")
            cells = [corner, f"{mode} ({name})", *(f"{value:.1f}" for value in margins.values()),
                     f"{margins[device]:.1f}", device.upper(), "miss" if short else "met"]
            print("| " + " | ".join(cells) + " |")

    # least margins and misses
    print()
    for kind, bar in (("locked corners", f"at least {LOCKED_MV} mV"), ("crossings", "above 0 mV")):
        value, corner, mode, device = least[kind]
        print(f"Least margin over the {kind} ({bar} needed): {value:.1f} mV, {device} at {corner} mode {mode}.")
    print()
    print("\n".join(["Misses:", *misses]) if misses else "Misses: none.")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
