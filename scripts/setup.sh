#!/usr/bin/env bash
# Machine set-up
set -euo pipefail
cd "$(dirname "$0")/.."

# install the Debian packages that the package and its tests use
packages="tcllib tcllib-critcl tcl-dev python3-venv"
sudo=""
if [ "$(id -u)" -ne 0 ]; then
    sudo="sudo"
fi
echo "setup: apt packages $packages"
if ! $sudo apt-get install -y -qq $packages >/dev/null 2>&1; then
    $sudo apt-get update -qq
    $sudo apt-get install -y -qq $packages
fi

# check the simulator and the kit
if ! command -v ngspice >/dev/null 2>&1; then
    echo "setup: ngspice is not on PATH; thru-pad needs ngspice-45" >&2
    exit 1
fi
version=$(ngspice -v 2>&1 | grep -o 'ngspice-[0-9]*' | head -n 1 || true)
if [ "$version" != "ngspice-45" ]; then
    echo "setup: ngspice -v names '${version:-no version}', thru-pad needs ngspice-45" >&2
    exit 1
fi
if [ -z "${PDK_ROOT:-}" ]; then
    echo "setup: PDK_ROOT is not set; set it to the folder that holds ihp-sg13g2" >&2
    exit 1
fi
if [ ! -d "$PDK_ROOT/ihp-sg13g2" ]; then
    echo "setup: $PDK_ROOT/ihp-sg13g2 does not exist; thru-pad needs the ihp-sg13g2 kit" >&2
    exit 1
fi
echo "setup: $version, kit $PDK_ROOT/ihp-sg13g2"

# install the peer IBIS readers and spicelib from PyPI for the tests
venv=build/venv
peers="pyibis-ami==10.1.0 eda-ibis-parser==0.1.1 spicelib==1.6.4"
if [ ! -x "$venv/bin/python" ]; then
    python3 -m venv "$venv"
fi
echo "setup: $venv with $peers"
"$venv/bin/pip" install -q --disable-pip-version-check $peers
