#!/usr/bin/env bash
# Installs the Debian and Python packages that the build and the tests use, where they are missing.
set -euo pipefail
cd "$(dirname "$0")/.."

debian=(make util-linux)
missing=()
for package in "${debian[@]}"; do
    dpkg -s "$package" >/dev/null 2>&1 || missing+=("$package")
done
if ((${#missing[@]})); then
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}"
fi

python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore \
    -e ".[test]"

# the machine image provides the EDA tools and the process kit
for tool in magic netgen ngspice klayout signoff; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
test -d "${PDK_ROOT:-/opt/pdk}/${PDK:-sky130A}" || { echo "setup: no sky130A kit under ${PDK_ROOT:-/opt/pdk}" >&2; exit 1; }
