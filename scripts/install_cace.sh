#!/usr/bin/env bash
# Install CACE in a virtual environment of the project, and record the result
#
# The record build/cace/install.txt holds one line: "installed cace VERSION
# in VENV" or "failed: REASON". iss check csa reads it to choose its path
# once: CACE where it installed, the plain ngspice path only where it did not.
set -u
cd "$(dirname "$0")/.."

version=2.13.0
folder=build/cace
venv=$PWD/$folder/venv
record=$folder/install.txt
log=$folder/install.log
mkdir -p "$folder"

# keep an install that is already there and whole
if [ -x "$venv/bin/cace" ] && "$venv/bin/python" -c "import importlib.metadata as m, sys; sys.exit(m.version('cace') != '$version')" 2>/dev/null; then
    echo "installed cace $version in $venv" > "$record"
    echo "cace: $version is installed in $venv"
    exit 0
fi

echo "cace: installing cace $version into $venv (log $log)"
rm -rf "$venv"
if ! python3 -m venv "$venv" > "$log" 2>&1; then
    echo "failed: python3 -m venv $venv did not work (see $log)" > "$record"
elif ! "$venv/bin/pip" install --quiet --disable-pip-version-check "cace==$version" >> "$log" 2>&1; then
    echo "failed: pip install cace==$version did not work (see $log)" > "$record"
elif ! "$venv/bin/cace" --version >> "$log" 2>&1; then
    echo "failed: cace --version did not run after the install (see $log)" > "$record"
else
    echo "installed cace $version in $venv" > "$record"
fi
echo "cace: $(cat "$record")"
