#!/usr/bin/env bash
# Installs what GuardbandWatch builds with (Debian packages) and checks the tools it runs.
# Fails with a clear message when something it cannot install is missing.
set -euo pipefail

need_pkgs=(cmake g++ make libgtest-dev libeigen3-dev flex bison zlib1g-dev libcli11-dev)
if [ "${1:-}" = --install ]; then
  # CI: refresh the package lists and install (or confirm) every package the build uses.
  apt-get update -q
  DEBIAN_FRONTEND=noninteractive apt-get install -y -q --no-install-recommends "${need_pkgs[@]}"
fi
missing=()
for p in "${need_pkgs[@]}"; do
  dpkg-query -W -f='${Status}' "$p" 2>/dev/null | grep -q 'install ok installed' || missing+=("$p")
done
if [ ${#missing[@]} -gt 0 ]; then
  if [ "$(id -u)" != 0 ]; then
    echo "setup: missing packages ${missing[*]}; install them as root (apt-get install ${missing[*]})" >&2
    exit 1
  fi
  echo "setup: installing ${missing[*]}"
  apt-get update -q
  DEBIAN_FRONTEND=noninteractive apt-get install -y -q --no-install-recommends "${missing[@]}"
fi

fail=0
check() { # name, test, message
  if ! eval "$2"; then echo "setup: $1 is missing: $3" >&2; fail=1; fi
}
check libngspice "[ -e /usr/local/lib/libngspice.so ] || [ -e /usr/lib/x86_64-linux-gnu/libngspice.so ] || ldconfig -p | grep -q 'libngspice.so '" \
  "the shared ngspice library (libngspice.so) is needed for the bench"
check "ngspice/sharedspice.h" "[ -e /usr/local/include/ngspice/sharedspice.h ] || [ -e /usr/include/ngspice/sharedspice.h ]" \
  "the header of libngspice's shared API is needed to build the bench"
for tool in ngspice sta yosys magic netgen; do
  check "$tool" "command -v $tool >/dev/null" "'$tool' must be on PATH (ngspice: independent check; sta: L4; yosys: Liberty read; magic, netgen: L10)"
done
check "the kit" "[ -n \"\${PDK_ROOT:-}\" ] && [ -d \"\$PDK_ROOT/sky130A\" ]" "set PDK_ROOT to the folder holding sky130A"
[ $fail = 0 ] || exit 1
echo "setup: packages and tools present"
