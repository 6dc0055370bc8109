#!/usr/bin/env bash
# Debian packages that the build, the tests and the plots use; installs only what is missing
set -euo pipefail

packages=(make tcl gnuplot-nox)
missing=()
for package in "${packages[@]}"; do
    dpkg -s "$package" >/dev/null 2>&1 || missing+=("$package")
done
[ ${#missing[@]} -eq 0 ] && exit 0

if [ "$(id -u)" -ne 0 ]; then
    echo "setup: missing packages ${missing[*]}; install them as root (apt-get install ${missing[*]})"
    exit 1
fi
export DEBIAN_FRONTEND=noninteractive
apt-get update -q
apt-get install -y -q --no-install-recommends "${missing[@]}"
