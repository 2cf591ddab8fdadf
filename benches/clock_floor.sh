#!/bin/bash
set -euo pipefail
root=$PWD
cd "$SIGNOFF_DIR"
python3 "$root/benches/clock_floor.py" . "$@"
