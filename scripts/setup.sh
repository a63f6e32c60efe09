#!/bin/bash
# Installs the Debian packages batik needs that a fresh machine may lack.
need=()
command -v tclsh >/dev/null || need+=(tcl)
command -v iverilog >/dev/null || need+=(iverilog)
command -v gnuplot >/dev/null || need+=(gnuplot-nox)   # plots of make chain / make decoder
command -v patch >/dev/null || need+=(patch)         # tests/test_bench.sh: planted faults as patches
if [ ${#need[@]} -gt 0 ]; then
    echo "[setup] apt-get install ${need[*]}"
    SUDO=; [ "$(id -u)" -ne 0 ] && SUDO=sudo
    # wait for another apt/dpkg run (a fresh machine may be installing at boot)
    # instead of failing on its lock; a failed install stops the build here
    apt="$SUDO apt-get -o DPkg::Lock::Timeout=600"
    $apt update -qq && $apt install -y -qq "${need[@]}" \
        || { echo "[setup] apt-get install ${need[*]} failed" >&2; exit 1; }
fi
for t in "${need[@]}"; do
    case $t in tcl) b=tclsh ;; gnuplot-nox) b=gnuplot ;; *) b=$t ;; esac
    command -v $b >/dev/null || { echo "[setup] $t did not install ($b not on PATH)" >&2; exit 1; }
done
for t in magic netgen klayout ngspice; do
    command -v $t >/dev/null || { echo "[setup] missing tool: $t" >&2; exit 1; }
done
[ -d "${PDK_ROOT:-/opt/pdk}/sky130A" ] || { echo "[setup] no sky130A under PDK_ROOT" >&2; exit 1; }
echo "[setup] ok"
