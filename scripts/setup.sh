#!/bin/bash
# Installs the Debian packages batik needs that a fresh machine may lack.
need=()
command -v tclsh >/dev/null || need+=(tcl)
command -v iverilog >/dev/null || need+=(iverilog)
command -v gnuplot >/dev/null || need+=(gnuplot-nox)   # plots of make chain / make decoder
if [ ${#need[@]} -gt 0 ]; then
    echo "[setup] apt-get install ${need[*]}"
    SUDO=; [ "$(id -u)" -ne 0 ] && SUDO=sudo
    $SUDO apt-get update -qq && $SUDO apt-get install -y -qq "${need[@]}"
fi
for t in magic netgen klayout ngspice; do
    command -v $t >/dev/null || { echo "[setup] missing tool: $t" >&2; exit 1; }
done
[ -d "${PDK_ROOT:-/opt/pdk}/sky130A" ] || { echo "[setup] no sky130A under PDK_ROOT" >&2; exit 1; }
echo "[setup] ok"
