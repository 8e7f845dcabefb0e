#!/bin/sh
# Install what the project needs and is missing, on a fresh Debian machine of the
# 'chip' kind (ngspice, Icarus, Verilator, Yosys, Magic, netgen, KLayout and the
# sky130A kit come with the machine; gnuplot and tclsh come from Debian's packages).
set -e
need=""
command -v tclsh   >/dev/null 2>&1 || need="$need tcl"
command -v gnuplot >/dev/null 2>&1 || need="$need gnuplot-nox"
command -v make    >/dev/null 2>&1 || need="$need make"
if [ -n "$need" ]; then
    echo "setup: installing$need"
    SUDO=""; [ "$(id -u)" = 0 ] || SUDO=sudo
    $SUDO apt-get update -qq
    DEBIAN_FRONTEND=noninteractive $SUDO apt-get install -y -qq $need
fi
missing=""
for t in ngspice iverilog verilator yosys; do
    command -v $t >/dev/null 2>&1 || missing="$missing $t"
done
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
[ -f "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ] || missing="$missing sky130A(at \$PDK_ROOT=$PDK_ROOT)"
if [ -n "$missing" ]; then
    echo "setup: these tools are not on this machine and are not in Debian's packages in the"
    echo "versions the project needs:$missing. Use a machine of the 'chip' kind."
    exit 1
fi
echo "setup: ok (ngspice $(ngspice -v 2>/dev/null | grep -o 'ngspice-[0-9]*' | head -1), $(command -v gnuplot >/dev/null && echo gnuplot) tclsh $(echo 'puts [info patchlevel]' | tclsh))"
