#!/usr/bin/env bash
# Set-up: checks the tools the project uses and installs what is missing and installable.
# The process kit ($PDK_ROOT/sky130A) and the EDA tools come with the machine; Debian packages are the fallback.
set -eu
missing=()
for t in cargo magic netgen klayout ngspice python3; do
    command -v "$t" > /dev/null || missing+=("$t")
done
if ((${#missing[@]})); then
    echo "setup: installing ${missing[*]}"
    pkgs=()
    for t in "${missing[@]}"; do
        case $t in
            cargo) pkgs+=(cargo rustc) ;;
            netgen) pkgs+=(netgen-lvs) ;;
            *) pkgs+=("$t") ;;
        esac
    done
    if [[ $(id -u) -eq 0 ]] && command -v apt-get > /dev/null; then
        apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${pkgs[@]}"
    else
        echo "setup: cannot install ${pkgs[*]} (need root and apt-get)" >&2
        exit 1
    fi
fi
: "${PDK_ROOT:?setup: PDK_ROOT is not set (the sky130A kit root)}"
for f in sky130A/libs.tech/magic/sky130A.magicrc sky130A/libs.tech/klayout/drc/sky130A_mr.drc \
         sky130A/libs.tech/netgen/sky130A_setup.tcl sky130A/libs.tech/combined/sky130.lib.spice \
         sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds; do
    [[ -f $PDK_ROOT/$f ]] || { echo "setup: \$PDK_ROOT/$f is missing" >&2; exit 1; }
done
echo "setup: tools and kit present"
