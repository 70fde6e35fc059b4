#!/usr/bin/env bash
# Python environment of the characterisation driver: build/char/venv with numpy (the driver's only
# third-party import), installed with pip from the package index. Re-running is a no-op once it works.
set -eu
cd "$(dirname "${BASH_SOURCE[0]}")/.."
V=build/char/venv
NUMPY_SPEC=${NUMPY_SPEC:-numpy==2.4.6}
if [[ -x $V/bin/python3 ]] && "$V/bin/python3" -c "import numpy" 2> /dev/null; then
    exit 0
fi
PY=$(command -v python3) || { echo "setup_env: python3 is not on PATH" >&2; exit 1; }
rm -rf "$V"
mkdir -p build/char
"$PY" -m venv "$V"
if ! "$V/bin/python3" -m pip install --quiet --disable-pip-version-check "$NUMPY_SPEC"; then
    echo "setup_env: pip could not install numpy into $V" >&2
    exit 1
fi
"$V/bin/python3" -c "import numpy; print('setup_env: numpy', numpy.__version__, 'in $V')"
