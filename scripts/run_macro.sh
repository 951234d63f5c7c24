#!/usr/bin/env bash
# Set up, draw the column that the macro simulates extracted, then run the macro
# bench at the typical corner and print its figures.
set -euo pipefail
cd "$(dirname "$0")/.."
bash scripts/setup.sh
make layout
signoff sim signoff/portless_sram.toml macro --corner tt_1v80_25c
