#!/usr/bin/env bash
# Sequencer through the stock ORFS flow, from RTL to the final routed database
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work_home="${1:-$root/build/flow}"
case "$work_home" in
  /*) ;;
  *) work_home="$PWD/$work_home" ;;
esac

: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow directory}"
: "${PDK_ROOT:?PDK_ROOT must name the PDK directory}"
export TMPDIR="${TMPDIR:-/tmp}"

# A fresh run every time, since make would keep results from older sources
for folder in logs objects reports results; do
  rm -rf "$work_home/$folder/ihp-sg13g2/napwell_sequencer"
done
mkdir -p "$work_home"

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work_home" finish
