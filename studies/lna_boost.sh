#!/usr/bin/env bash
# boost of the inverter at 0.46, 1 and 2.2 GHz against ITUNE, on the schematic in high-gain mode
set -euo pipefail
cd "$(dirname "$0")/.."

make lna
for corner in tt ss_hot ff_cold; do
    for itune in 4e-6 7e-6 10e-6 14e-6 20e-6; do
        signoff sim signoff/lna.toml ac --schematic --samples 0 --corner "$corner" --at itune="$itune" | grep -E "^ac "
    done
done
