#!/usr/bin/env bash
# Sets up a fresh machine for frolc: Debian packages, then a Python venv in build/venv
# with the packages the project imports (requirements.txt). The EDA tools, the sky130A
# kit and signoff come with the machine; this only checks that they are there.
set -euo pipefail
cd "$(dirname "$0")/.."
export DEBIAN_FRONTEND=noninteractive

if command -v apt-get >/dev/null; then
  SUDO=""
  [ "$(id -u)" = 0 ] || SUDO="sudo"
  $SUDO apt-get update -qq
  $SUDO apt-get install -y -qq make python3 python3-venv python3-pip >/dev/null
fi

for tool in ngspice iverilog vvp yosys openroad signoff; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool"; exit 1; }
done
test -d "${PDK_ROOT:-/opt/pdk}/sky130A" || { echo "missing PDK sky130A under PDK_ROOT"; exit 1; }
test -f "${FLOW_HOME:-}/Makefile" || { echo "missing OpenROAD-flow-scripts under FLOW_HOME"; exit 1; }

python3 -m venv build/venv
build/venv/bin/pip install -q -r requirements.txt
echo "set up: build/venv"
