#!/usr/bin/env bash
# ============================================================================
# tools.sh -- versions of the tools and kit the macro needs
# ============================================================================
set -u

missing=()

# Prints the first line of a tool's output that matches a pattern
report() {
    local name=$1 pattern=$2
    shift 2
    local line
    line=$(timeout 60 "$@" 2>&1 </dev/null | grep -m1 -E "$pattern")
    if [ -z "$line" ]; then
        missing+=("$name")
        printf '%-10s missing\n' "$name"
    else
        printf '%-10s %s\n' "$name" "$line"
    fi
}

python_exe=${PYTHON_EXE:-python3}

report ngspice   'ngspice-[0-9]+'       ngspice -v
report xschem    'XSCHEM V[0-9]'        xschem --version
report magic     '^[0-9]+\.[0-9]+'      magic --version
report netgen    '^Netgen [0-9]'        netgen -batch
report verilator '^Verilator [0-9]'     verilator --version
report klayout   '^klayout [0-9]'       "$python_exe" -c 'import klayout, klayout.db; print("klayout", klayout.__version__)'
report tcl       '^Tcl [0-9]'           sh -c 'echo "puts \"Tcl [info patchlevel], tcllib json [package require json]\"" | tclsh'
report signoff   '^signoff [0-9]'       signoff --version

# Kit: its ngspice models and compiled devices
kit=${PDK_ROOT:-}/ihp-sg13g2
if [ -n "${PDK_ROOT:-}" ] && [ -f "$kit/libs.tech/ngspice/models/cornerMOShv.lib" ] \
   && [ -f "$kit/libs.tech/ngspice/osdi/psp103.osdi" ]; then
    printf '%-10s %s, changelog %s\n' kit "$kit" \
        "$(grep -m1 '^## \[' "$kit/CHANGELOG.md" | sed 's/^## //')"
else
    missing+=("kit")
    printf '%-10s missing: no ihp-sg13g2 with ngspice models under PDK_ROOT (%s)\n' kit "${PDK_ROOT:-unset}"
fi

if [ ${#missing[@]} -gt 0 ]; then
    echo "tools.sh: missing ${missing[*]}; install them, put them on PATH, or set PDK_ROOT and PYTHON_EXE" >&2
    exit 1
fi
