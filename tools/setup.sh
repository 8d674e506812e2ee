#!/usr/bin/env bash
# Set-up on a fresh machine of this project's kind: Debian packages and Python packages the
# benches use; a check that the EDA tools and the kit are there (they come with the machine).
set -euo pipefail
if [ -z "${HOME:-}" ] || [ ! -w "${HOME:-/nonexistent}" ]; then
  echo "setup: HOME is unset or not writable; run with a writable HOME" >&2; exit 1
fi
mkdir -p "$HOME/.xschem"
need_apt=()
for c in make rsync; do command -v "$c" >/dev/null || need_apt+=("$c"); done
if [ ${#need_apt[@]} -gt 0 ]; then
  apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${need_apt[@]}"
fi
python3 -m pip install -q --disable-pip-version-check numpy matplotlib
for c in ngspice xschem iverilog vvp verilator yosys sta signoff; do
  command -v "$c" >/dev/null || { echo "setup: $c is not installed on this machine" >&2; exit 1; }
done
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"
test -d "$PDK_ROOT/sky130A" || { echo "setup: no sky130A under PDK_ROOT" >&2; exit 1; }
