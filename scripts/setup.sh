#!/usr/bin/env bash
# installs what the Makefile and the tests use; the EDA tools come with the machine image
set -euo pipefail

missing=()
for tool in make python3 rsync patch; do
  command -v "$tool" >/dev/null || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
  apt-get update -qq
  apt-get install -y -qq "${missing[@]/python3/python3-minimal}"
fi

python3 -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt

for tool in ngspice iverilog vvp yosys signoff; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
[ -d "${PDK_ROOT:-}/ihp-sg13g2" ] || { echo "setup: PDK_ROOT has no ihp-sg13g2" >&2; exit 1; }
