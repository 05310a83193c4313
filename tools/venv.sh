# Sourced by bin/jetlvf, tests/run.sh and .ci/run.
jetlvf_root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
jetlvf_venv=$jetlvf_root/build/venv

# INSTALL WHEN MISSING OR STALE
# The venv's jetlvf script is touched after every finished install, so a script older than
# pyproject.toml, or none at all, means the dependencies must be installed again. An existing venv is
# never made again with python3 -m venv, because the python3 on PATH may be another version.
if [ ! -x "$jetlvf_venv/bin/jetlvf" ] || [ "$jetlvf_root/pyproject.toml" -nt "$jetlvf_venv/bin/jetlvf" ]; then
    echo "jetlvf: installing build/venv from pyproject.toml" >&2
    if { [ -x "$jetlvf_venv/bin/python" ] || python3 -m venv "$jetlvf_venv"; } &&
        "$jetlvf_venv/bin/python" -m pip install --quiet -e "$jetlvf_root[test]" >&2; then
        touch "$jetlvf_venv/bin/jetlvf"
    else
        echo "jetlvf: could not install build/venv" >&2
        return 1
    fi
fi

export PATH="$jetlvf_venv/bin:$PATH"
