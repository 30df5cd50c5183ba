#!/usr/bin/env bash
# Rewrite the planted-fault patch against the current amux_sw
set -euo pipefail
cd "$(dirname "$0")/../.."
work=$(mktemp -d)
mkdir -p "$work/a/cells" "$work/b/cells"
cp cells/amux_sw.spice "$work/a/cells/"
sed -e 's/^xmt g p t t \(.*\)\$ .*/xmt g vss t t \1$ transfer PMOS gate grounded, the conventional switch/' \
  cells/amux_sw.spice > "$work/b/cells/amux_sw.spice"
cmp -s "$work/a/cells/amux_sw.spice" "$work/b/cells/amux_sw.spice" && { echo "make_patch: no xmt line found"; exit 1; }
{
  printf 'Deliberate test bug: the transfer PMOS gate of the bootstrap driver is tied to\n'
  printf 'ground, as in a conventional bootstrapped switch. Its gate then swings with the\n'
  printf 'boosted node, and the gate-stress row must fail.\n'
  printf 'Written by tests/faults/make_patch.sh from cells/amux_sw.spice.\n\n'
  (cd "$work" && diff -u a/cells/amux_sw.spice b/cells/amux_sw.spice || true) \
    | sed -e 's|^--- a/cells/amux_sw.spice.*|--- a/cells/amux_sw.spice|' -e 's|^+++ b/cells/amux_sw.spice.*|+++ b/cells/amux_sw.spice|'
} > tests/faults/conventional_transfer_gate.patch
rm -rf "$work"
echo "make_patch: wrote tests/faults/conventional_transfer_gate.patch"
