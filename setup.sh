#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# setup.sh   packages and tools that the build and user runs need
# ------------------------------------------------------------------------------

set -euo pipefail

# Debian packages
# Tcl, tcllib, make and patch for the build and the tests, gnuplot for
# make plots. Run as root; without apt-get only the checks below run.
packages="tcl tcllib make patch gnuplot-nox"
if command -v apt-get > /dev/null; then
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -qq
    apt-get install -y -qq $packages > /dev/null
fi

# machine tools
# ngspice with d_cosim, xschem, Icarus Verilog, Magic, OpenROAD and Yosys
# are the machine's own installs, as is signoff.
missing=0
for tool in tclsh make patch gnuplot ngspice xschem iverilog vvp magic openroad sta yosys signoff; do
    if ! command -v "$tool" > /dev/null; then
        echo "setup: missing tool: $tool"
        missing=1
    fi
done

# kit and flow
pdk_root=${PDK_ROOT:-/opt/pdk}
flow_home=${FLOW_HOME:-/opt/orfs/flow}
if [ ! -f "$pdk_root/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" ]; then
    echo "setup: the IHP SG13G2 kit is not at $pdk_root/ihp-sg13g2; set PDK_ROOT"
    missing=1
fi
if [ ! -f "$flow_home/Makefile" ]; then
    echo "setup: the OpenROAD flow scripts are not at $flow_home; set FLOW_HOME"
    missing=1
fi
if [ -z "${PYTHON_EXE:-}" ] || ! "$PYTHON_EXE" -c 'import klayout.db' 2> /dev/null; then
    echo "setup: PYTHON_EXE does not name a Python with the klayout module (make layout-plot needs it)"
fi
[ "$missing" -eq 0 ] || exit 1
echo "setup: packages installed, tools and kit found (PDK_ROOT=$pdk_root, FLOW_HOME=$flow_home)"
