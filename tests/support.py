import json
import os
import shutil
import subprocess

from olotiler.kits import sg13g2


def copy_kit(kit, root, layers=True):
    """the kit's rule file, and its layer file unless layers is false, under root"""
    for name in (sg13g2.RULE_FILE, sg13g2.LAYER_FILE) if layers else (sg13g2.RULE_FILE,):
        target = root / sg13g2.NAME / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(kit.root / name, target)
    return root / sg13g2.NAME / sg13g2.LAYER_FILE


def edit_rules(kit, root, edit):
    """a copy of the kit under root whose rule table edit() has changed"""
    copy_kit(kit, root)
    rules = root / sg13g2.NAME / sg13g2.RULE_FILE
    table = json.loads(rules.read_text())
    edit(table["drc_rules"])
    rules.write_text(json.dumps(table))


def schematic_run(kit, folder, title, libraries, osdi, netlists, deck, params=None):
    """a bench deck on the netlister's schematics at tt; its printed output"""
    models = kit.root / "libs.tech" / "ngspice"
    (folder / ".spiceinit").write_text("".join(f"osdi '{models / 'osdi' / name}'\n" for name in osdi))
    header = [f"* {title}"]
    header += [f".lib {models / 'models' / library} {section}" for library, section in libraries]
    header += [".temp 27", ".param vdd=1.2"] + [f".param {name}={value}" for name, value in (params or {}).items()]
    header += [f".include {path}" for path in netlists]
    body = deck.read_text().split("\n", 1)[1]
    (folder / "run.sp").write_text("\n".join(header) + "\n" + body)
    if not shutil.which("ngspice"):
        raise AssertionError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    if result.returncode:
        raise AssertionError(result.stdout + result.stderr)
    return result.stdout
