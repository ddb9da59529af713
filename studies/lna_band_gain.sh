#!/usr/bin/env bash
# the high-gain transconductance and output node at both band edges, extracted, at every locked corner
set -euo pipefail
cd "$(dirname "$0")/.."

export OMP_NUM_THREADS=1
out=build/studies/lna_band_gain

# make lna rewrites the GDS and netlist that a running sign-off of the LNA reads, so wait for it to end
if pgrep -f "signoff run .*signoff/lna\.toml" > /dev/null; then
    echo "lna_band_gain.sh: a sign-off of signoff/lna.toml is running; run this after it ends" >&2
    exit 1
fi

make lna
mkdir -p "$out"
signoff sim studies/lna_band_gain.toml band --corner tt,ss_hot,ff_cold,sf,fs --samples 0 --at mode=0 --out "$out/run" \
    | grep -E "^band " > "$out/band.txt"

python3 - "$out/band.txt" <<'TABLE'
import re
import sys

columns = [("gain_0g46_db", "gain 0.46 GHz, dB"), ("gain_2g2_db", "gain 2.2 GHz, dB"), ("boost_0g46", "boost 0.46 GHz"),
           ("boost_2g2", "boost 2.2 GHz"), ("rfout_0g46_ff", "RFOUT 0.46 GHz, fF"), ("rfout_2g2_ff", "RFOUT 2.2 GHz, fF"), ("rfout_2g2_ohm", "RFOUT 2.2 GHz, ohm"),
           ("gm_0g46_ms", "gm 0.46 GHz, mS"), ("gm_2g2_ms", "gm 2.2 GHz, mS")]
rows = []
for line in open(sys.argv[1]):
    match = re.match(r"band (\S+) mode=\S+: (.*)", line)
    if not match:
        sys.exit(f"lna_band_gain.sh: unread line: {line.strip()}")
    figures = dict(pair.split("=") for pair in match[2].split(", "))
    missing = [name for name, _ in columns if name not in figures]
    if missing:
        sys.exit(f"lna_band_gain.sh: {match[1]} printed no {', '.join(missing)}")
    rows.append([match[1]] + [f"{float(figures[name]):.{3 if name.startswith('boost') else 2}f}" for name, _ in columns])
if len(rows) != 5:
    sys.exit(f"lna_band_gain.sh: {len(rows)} corners printed, not 5")
print("| corner | " + " | ".join(title for _, title in columns) + " |")
print("|" + " --- |" * (len(columns) + 1))
for row in rows:
    print("| " + " | ".join(row) + " |")
TABLE
