#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# setup.sh               installs the packages that minrot uses
# ------------------------------------------------------------------------------
set -euo pipefail

missing=()
command -v tclsh   > /dev/null || missing+=(tcl)
command -v ngspice > /dev/null || missing+=(ngspice)
command -v xschem  > /dev/null || missing+=(xschem)
command -v magic   > /dev/null || missing+=(magic)
command -v iverilog > /dev/null || missing+=(iverilog)
command -v yosys   > /dev/null || missing+=(yosys)
command -v python3 > /dev/null || missing+=(python3 python3-pip)
[ -x /usr/bin/time ] || missing+=(time)
echo 'package require tcltest 2' | tclsh > /dev/null 2>&1 || missing+=(tcl)
if [ ${#missing[@]} -gt 0 ]; then
    apt-get update -q
    DEBIAN_FRONTEND=noninteractive apt-get install -y -q "${missing[@]}"
fi
python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore numpy scipy matplotlib

command -v signoff > /dev/null || { echo "setup: the signoff command is not installed"; exit 1; }
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || { echo "setup: no sky130A kit under PDK_ROOT"; exit 1; }
mkdir -p "$HOME/.xschem"
