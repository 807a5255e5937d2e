#!/usr/bin/env bash
# Tools and Python packages the benches need, installed where a fresh machine lacks them.
set -euo pipefail
cd "$(dirname "$0")/.."

# Debian packages, only for a tool that is missing
declare -A package=([ngspice]=ngspice [make]=make [python3]=python3 [verilator]=verilator [iverilog]=iverilog)
missing=()
for tool in "${!package[@]}"; do
  command -v "$tool" >/dev/null || missing+=("${package[$tool]}")
done
python3 -m pip --version >/dev/null 2>&1 || missing+=(python3-pip)
if [ ${#missing[@]} -gt 0 ]; then
  echo "deps: installing ${missing[*]}"
  command -v apt-get >/dev/null || { echo "deps: apt-get is missing, cannot install ${missing[*]}"; exit 1; }
  sudo_cmd=(); [ "$(id -u)" -eq 0 ] || sudo_cmd=(sudo)
  "${sudo_cmd[@]}" apt-get update -q && "${sudo_cmd[@]}" apt-get install -y -q "${missing[@]}"
fi

# signoff and the kit come with the machine image
for tool in ngspice signoff make python3 verilator iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "deps: $tool is missing from this machine"; exit 1; }
done
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/asap7" ] || { echo "deps: the ASAP7 kit is not under PDK_ROOT"; exit 1; }

# the logic's flow: OpenROAD, Yosys and KLayout with the stock flow, and KLayout's Python module
for tool in openroad yosys klayout; do
  command -v "$tool" >/dev/null || { echo "deps: $tool is missing from this machine"; exit 1; }
done
[ -f "${FLOW_HOME:-/opt/orfs/flow}/Makefile" ] || { echo "deps: the stock flow is not under FLOW_HOME"; exit 1; }
"${PYTHON_EXE:-/opt/eda/bin/python3}" -c "import klayout.lay" 2>/dev/null \
  || { echo "deps: the flow's Python has no klayout module"; exit 1; }

# Python packages
python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
