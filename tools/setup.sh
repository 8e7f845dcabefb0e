#!/bin/sh
# Install what the project needs and is missing, on a fresh Debian machine of the
# 'chip' kind: make, tclsh, gnuplot, git and patch come from Debian's packages; ngspice, Icarus,
# Verilator, Yosys, Magic, netgen, KLayout and the sky130A kit come with the machine and
# are checked here (a missing one stops the set-up with its name).
# .ci/run calls this before make, so make itself is installed here when it is missing.
set -e
need=""
command -v make    >/dev/null 2>&1 || need="$need make"
command -v tclsh   >/dev/null 2>&1 || need="$need tcl"
command -v gnuplot >/dev/null 2>&1 || need="$need gnuplot-nox"
command -v git     >/dev/null 2>&1 || need="$need git"
command -v patch   >/dev/null 2>&1 || need="$need patch"
if [ -n "$need" ]; then
    echo "setup: installing$need"
    SUDO=""; [ "$(id -u)" = 0 ] || SUDO=sudo
    alog=$(mktemp)
    if ! { $SUDO apt-get update -qq && DEBIAN_FRONTEND=noninteractive $SUDO apt-get install -y -qq $need; } > "$alog" 2>&1; then
        cat "$alog"; echo "setup: apt-get failed installing$need"; exit 1
    fi
fi
missing=""
for t in ngspice iverilog vvp verilator yosys magic netgen klayout; do
    command -v $t >/dev/null 2>&1 || missing="$missing $t"
done
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
for f in libs.tech/combined/sky130.lib.spice libs.tech/magic/sky130A.magicrc \
         libs.tech/netgen/sky130A_setup.tcl libs.tech/klayout/drc/sky130A_mr.drc \
         libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice; do
    [ -f "$PDK_ROOT/sky130A/$f" ] || missing="$missing sky130A/$f(at \$PDK_ROOT=$PDK_ROOT)"
done
if [ -n "$missing" ]; then
    echo "setup: these tools are not on this machine and are not in Debian's packages in the"
    echo "versions the project needs:$missing. Use a machine of the 'chip' kind."
    exit 1
fi
echo "setup: ok (ngspice $(ngspice -v 2>/dev/null | grep -o 'ngspice-[0-9]*' | head -1), magic $(magic --version 2>/dev/null | head -1), $(klayout -v 2>/dev/null | head -1), $(command -v gnuplot >/dev/null && echo gnuplot) tclsh $(echo 'puts [info patchlevel]' | tclsh))"
