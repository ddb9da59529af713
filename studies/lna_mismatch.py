import math
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "designs" / "lna"))
sys.path.insert(0, str(ROOT / "benches"))

from olotiler import load_kit
from olotiler.netlist import write_spice

import sizing
from worst import FigureError, read_figures

DEVICE = "sg13g2_lv_nmos"
TERMS = ("delvto", "factuo", "dl", "dw")
SAMPLES = 30

# the copy of MN before the mend, one diode at 1/109 of MN
FORMER_COPY = {"MNB": ("nmos", 1.1, 0.13, 1, "ITUNE", "ITUNE", "VSS", "VSS")}


class StudyError(Exception):
    pass


def mismatch_terms(text, device=DEVICE):
    terms = {}
    for term in TERMS:
        match = re.search(rf"^\.param\s+{device}_{term}_mm\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not match:
            raise StudyError(f"the model library sets no {device}_{term}_mm")
        try:
            terms[term] = float(match.group(1))
        except ValueError:
            raise StudyError(f"{device}_{term}_mm is not a number: {match.group(1)!r}") from None
    return terms


def check_scaling(text, device=DEVICE):
    # the library divides the threshold and mobility terms by the root of the gate area in um2
    for term, centre in (("delvto", 0), ("factuo", 1)):
        pattern = f"{term}='agauss({centre}, {device}_{term}_mm/sqrt(m*l*w*1e12)"
        if pattern not in text:
            raise StudyError(f"the model library does not scale {term} as {pattern}")


def pelgrom(terms, gm_over_id, copy_area, device_area):
    spread = math.sqrt(1 / copy_area + 1 / device_area)
    threshold = terms["delvto"] * spread
    mobility = terms["factuo"] * spread
    return {"threshold_mv": threshold * 1e3, "mobility_pct": mobility * 100,
            "current_pct": 100 * math.hypot(gm_over_id * threshold, mobility)}


def copy_devices(mos):
    return {name: row for name, row in mos.items() if name.startswith("MNB")}


def gate_area(rows):
    return sum(finger * fingers * length for _, finger, length, fingers, *_ in rows)


def variant(name, mos, folder):
    out = folder / name
    out.mkdir(parents=True, exist_ok=True)
    write_spice(sizing.schematic(load_kit("ihp-sg13g2"), mos), out / "lna.spice")
    config = (ROOT / "signoff" / "lna.toml").read_text()
    if 'schematic = "build/lna/lna.spice"' not in config:
        raise StudyError("signoff/lna.toml names another schematic")
    config = config.replace('schematic = "build/lna/lna.spice"', f'schematic = "{out.relative_to(ROOT)}/lna.spice"')
    config += '\n[[bench]]\nname = "gmid"\ndeck = "studies/lna_gmid.sp"\n'
    path = folder / f"lna_mismatch_{name}.toml"
    path.write_text(config)
    return path


def simulate(config, bench, samples):
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", "tt", "--schematic", "--samples", str(samples)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    # a row that misses exits 1 as well, and every figure is read from the run logs below
    if result.returncode not in (0, 1) or "Not a sign-off" not in result.stdout:
        raise StudyError(f"{' '.join(command)} failed: {result.stdout[-400:]}{result.stderr[-400:]}")
    return ROOT / "build" / "signoff" / f"{config.stem}.sim.{bench}" / "spec" / bench


def sampled_currents(runs):
    currents = []
    for sample in range(1, SAMPLES + 1):
        log = runs / f"tt_sample_{sample}" / "run.log"
        if not log.is_file():
            raise StudyError(f"no run of sample {sample} in {runs}")
        currents.append(read_figures(log.read_text(), ["inverter_current_ua"])["inverter_current_ua"])
    return currents


def length_spread(mos, terms, folder, nominal):
    # the library draws one length offset for each instance, whatever its area, so each device is moved alone
    shares = []
    for name in ["MN"] + sorted(copy_devices(mos)):
        kind, finger, length, *rest = mos[name]
        moved = dict(mos)
        moved[name] = (kind, finger, round(length + terms["dl"] * 1e6, 6), *rest)
        config = variant(f"{folder.name}_length_{name.lower()}", moved, folder)
        current = read_figures((simulate(config, "gmid", 0) / "tt" / "run.log").read_text(), ["inverter_current_ua"])
        shares.append(current["inverter_current_ua"] / nominal - 1)
    return 100 * math.sqrt(sum(share * share for share in shares)), 100 * shares[0]


def study(folder):
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    terms = mismatch_terms((models / "sg13g2_moslv_mismatch.lib").read_text())
    check_scaling((models / "sg13g2_moslv_mod_mismatch.lib").read_text())

    present = dict(sizing.MOS)
    former = {name: row for name, row in present.items() if not name.startswith("MNB")}
    former.update(FORMER_COPY)

    rows = []
    for name, mos in (("former", former), ("present", present)):
        config = variant(name, mos, folder)
        operating = read_figures((simulate(config, "gmid", 0) / "tt" / "run.log").read_text(),
                                 ["mn_gm_over_id", "inverter_current_ua"])
        currents = sampled_currents(simulate(config, "gmid", SAMPLES))
        copy_area = gate_area(copy_devices(mos).values())
        estimate = pelgrom(terms, operating["mn_gm_over_id"], copy_area, gate_area([mos["MN"]]))
        estimate["length_pct"], estimate["mn_length_pct"] = length_spread(mos, terms, folder / name, operating["inverter_current_ua"])
        estimate["total_pct"] = math.hypot(estimate["current_pct"], estimate["length_pct"])
        measured = 100 * statistics.stdev(currents) / statistics.mean(currents)
        rows.append((name, copy_area, operating, estimate, measured))
    return terms, rows


def main():
    terms, rows = study(ROOT / "build" / "lna_mismatch")
    print(" ".join(f"{term}_mm = {value:g}" for term, value in terms.items()))
    print("| copy | gate area, um2 | MN gm/Id | inverter current, uA | sigma Vth, mV | sigma beta, % "
          "| Pelgrom sigma, % | length sigma, % | of it MN, % | both, % | 30 samples sigma, % |")
    print("| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |")
    for name, area, operating, estimate, measured in rows:
        print(f"| {name} | {area:.3g} | {operating['mn_gm_over_id']:.2f} | {operating['inverter_current_ua']:.0f} "
              f"| {estimate['threshold_mv']:.2f} | {estimate['mobility_pct']:.2f} | {estimate['current_pct']:.1f} "
              f"| {estimate['length_pct']:.1f} | {estimate['mn_length_pct']:+.1f} | {estimate['total_pct']:.1f} | {measured:.1f} |")


if __name__ == "__main__":
    try:
        main()
    except (StudyError, FigureError) as error:
        print(f"lna_mismatch.py: {error}", file=sys.stderr)
        sys.exit(1)
