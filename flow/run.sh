#!/usr/bin/env bash
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$here")
work=$(realpath -m "${1:-$root/build/flow}")

: "${FLOW_HOME:?FLOW_HOME must point at the flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"

mkdir -p "$work"
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$here/config.mk" KELF_ROOT="$root" WORK_HOME="$work" NUM_CORES=1 \
  finish
