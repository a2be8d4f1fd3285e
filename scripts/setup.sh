#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# setup.sh  install the packages that the build and tests use
# ----------------------------------------------------------------------------
set -euo pipefail

# system packages
packages=()
command -v patch >/dev/null || packages+=(patch)
if [ ${#packages[@]} -gt 0 ]; then
    apt-get update -qq
    apt-get install -y -qq "${packages[@]}" >/dev/null
fi

# Python packages
if ! python3 -c "import numpy, pytest, matplotlib" 2>/dev/null; then
    python3 -m pip install -q --no-cache-dir --disable-pip-version-check numpy pytest matplotlib
fi
if ! python3 -c "import klayout.db" 2>/dev/null; then
    python3 -m pip install -q --no-cache-dir --disable-pip-version-check klayout
fi

# tools that come with the machine
for tool in signoff ngspice iverilog vvp verilator yosys; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
