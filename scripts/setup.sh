#!/usr/bin/env bash
# Install what the project uses beyond the machine's EDA tools, and build from source.
set -euo pipefail

if command -v apt-get >/dev/null 2>&1 && [ "$(id -u)" = 0 ]; then
    apt-get update -qq
    apt-get install -y -qq --no-install-recommends make python3-pip time >/dev/null
fi
python3 -m pip install -q --disable-pip-version-check pytest numpy

for tool in signoff ngspice iverilog vvp yosys openroad klayout; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
make cosim
