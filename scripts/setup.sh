#!/usr/bin/env bash
# Tool set-up for pinpoint-sar
set -euo pipefail
cd "$(dirname "$0")/.."

# Install system tools
echo "setup: checking system tools"
missing=()
for tool in make git; do
    command -v "$tool" >/dev/null 2>&1 || missing+=("$tool")
done
command -v ngspice >/dev/null 2>&1 || missing+=(ngspice)
command -v magic >/dev/null 2>&1 || missing+=(magic)
command -v netgen >/dev/null 2>&1 || missing+=(netgen-lvs)
command -v klayout >/dev/null 2>&1 || missing+=(klayout)
command -v python3 >/dev/null 2>&1 || missing+=(python3 python3-pip)
command -v iverilog >/dev/null 2>&1 || missing+=(iverilog)
command -v yosys >/dev/null 2>&1 || missing+=(yosys)
if [ ${#missing[@]} -gt 0 ]; then
    echo "setup: installing ${missing[*]}"
    apt-get update -q
    DEBIAN_FRONTEND=noninteractive apt-get install -y -q "${missing[@]}"
fi
if ! command -v signoff >/dev/null 2>&1; then
    echo "setup: the signoff command is not installed on this machine, so nothing can be signed off" >&2
    exit 1
fi

# The test logic's flow needs OpenROAD and OpenROAD-flow-scripts, which no package provides
if ! command -v openroad >/dev/null 2>&1 || ! command -v sta >/dev/null 2>&1; then
    echo "setup: openroad and sta are not installed on this machine, so the test logic cannot be routed" >&2
    exit 1
fi
if [ ! -f "${FLOW_HOME:-}/Makefile" ]; then
    echo "setup: OpenROAD-flow-scripts is not at FLOW_HOME (${FLOW_HOME:-unset}), so the test logic cannot be routed" >&2
    exit 1
fi

# Install Python packages
echo "setup: installing Python packages"
python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

# The layout scripts need the KLayout Python module
python_exe="${PYTHON_EXE:-python3}"
if ! "$python_exe" -c "import klayout.db" >/dev/null 2>&1; then
    echo "setup: installing the klayout Python module"
    python3 -m pip install --quiet --disable-pip-version-check klayout
    python_exe=python3
fi

# The flow reads its settings through PYTHON_EXE with PyYAML
if ! "$python_exe" -c "import yaml" >/dev/null 2>&1; then
    echo "setup: installing PyYAML for $python_exe"
    "$python_exe" -m pip install --quiet --disable-pip-version-check pyyaml
fi
echo "setup: drawing with $python_exe"
