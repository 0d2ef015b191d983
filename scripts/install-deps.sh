#!/usr/bin/env bash
# Install the Debian packages that ProbeCap builds and runs with
set -euo pipefail

packages=(
  build-essential cmake ccache pkg-config
  libeigen3-dev libgtest-dev libtomlplusplus-dev libcli11-dev nlohmann-json3-dev
  libssl-dev zlib1g-dev
  gnuplot-nox
)

# tools the flow calls that come with the machine
for tool in ngspice magic signoff; do
  command -v "$tool" >/dev/null || { echo "install-deps: $tool is not on PATH" >&2; exit 1; }
done

# skip apt when everything is present
missing=()
for package in "${packages[@]}"; do
  dpkg -s "$package" >/dev/null 2>&1 || missing+=("$package")
done
if [ ${#missing[@]} -eq 0 ]; then
  echo "install-deps: all ${#packages[@]} packages present"
  exit 0
fi

echo "install-deps: installing ${missing[*]}"
apt-get update
DEBIAN_FRONTEND=noninteractive apt-get install -y --no-install-recommends "${missing[@]}"
