#!/usr/bin/env bash
# ============================================================================
# cpu_time.sh -- runs a command and prints its CPU time
# ============================================================================
set -u
label=$1
shift

TIMEFORMAT="cpu time of $label: %0U s user, %0S s system, %0R s wall"
time "$@"
