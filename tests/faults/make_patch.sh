#!/usr/bin/env bash
# Rewrite the planted-fault patches against the current sources
set -euo pipefail
cd "$(dirname "$0")/../.."

# Write a patch from a header and edited copies of some files
# usage: write_patch NAME HEADER FILE SED_SCRIPT [FILE SED_SCRIPT ...]
write_patch() {
  local name=$1 header=$2
  shift 2
  local work
  work=$(mktemp -d)
  {
    printf '%s\n' "$header"
    while [ $# -gt 0 ]; do
      local file=$1 script=$2
      shift 2
      mkdir -p "$work/a/$(dirname "$file")" "$work/b/$(dirname "$file")"
      cp "$file" "$work/a/$file"
      sed -e "$script" "$file" > "$work/b/$file"
      if cmp -s "$work/a/$file" "$work/b/$file"; then
        echo "make_patch: $name changes nothing in $file" >&2
        rm -rf "$work"
        exit 1
      fi
      (cd "$work" && diff -u "a/$file" "b/$file" || true) \
        | sed -e "s|^--- a/$file.*|--- a/$file|" -e "s|^+++ b/$file.*|+++ b/$file|"
    done
  } > "tests/faults/$name.patch"
  rm -rf "$work"
  echo "make_patch: wrote tests/faults/$name.patch"
}

# Transfer PMOS gate on ground, in the schematic and in the layout
write_patch conventional_transfer_gate \
"Deliberate test bug: the transfer PMOS gate of the bootstrap driver is tied to
ground, as in a conventional bootstrapped switch, in the schematic and in the
layout alike. Its gate then swings with the boosted node, and the gate-stress
row of amux_sw's own devices (switch_stress) must fail.
Written by tests/faults/make_patch.sh from cells/amux_sw.spice and layout/amux_sw.py.
" \
  cells/amux_sw.spice \
  's/^xmt mtd p t t \(.*\)\$ .*/xmt mtd vss t t \1$ transfer PMOS gate grounded, the conventional switch/' \
  layout/amux_sw.py \
  's/^wire("met1", (mp1.col("p"), P_JOG), (mp1.col("p"), P_TOP), (mt.pin(1)\[0\], P_TOP))$/wire("met1", (mp1.col("p"), P_JOG), (mp1.col("p"), P_TOP))\
wire("met1", mt.pin(1), (mt.pin(1)[0], 21.5))\
stack(mt.pin(1)[0], 21.5, "met1", "met3")\
wire("met3", (mt.pin(1)[0], 21.5), (6.6, 21.5), (6.6, 14.4))/'

# T-switch p-well tap strapped to vss
write_patch pwell_tap_vss \
"Deliberate test bug: the strap of the T-switch p-well tap runs to the vss line
beside the deep n-well instead of down to MW2, so the isolated p-well sits on vss
instead of pw. The layout no longer matches its schematic and lvs must fail.
Written by tests/faults/make_patch.sh from layout/amux_sw.py.
" \
  layout/amux_sw.py \
  's/^wire("met1", (PW_X, YA + 0.8), (PW_X, mw2.y + mw2.w - 0.2))$/wire("met1", (PW_X, YA + 0.8), (VSS_X, YA + 0.8))/'

# Next select raised one clock before the old one drops
write_patch select_overlap \
"Deliberate test bug: the sequencer raises the next channel's select in the
break phase, one clock before it drops the old one, so two selects are high
together for a clock period in mid-hold and nothing passes through all-zero.
The break-before-make checks of seq_bench must fail (sequencer_bench).
Written by tests/faults/make_patch.sh from rtl/amux_seq.sv.
" \
  rtl/amux_seq.sv \
  "s/^    else if (repeat_channel || !at_break)$/    else if (!at_break)\\
      sel_next = 4'(1 << channel);\\
    else if (repeat_channel)/
/^    else$/{n;s/^      sel_next = 4'b0000;$/      sel_next = sel | 4'(1 << channel);  \/\/ next select raised before the old one drops/;}"

# Bottom-plate NMOS gated by trk, in the schematic and in the layout alike
write_patch bottom_plate_gate \
"Deliberate test bug: the bottom-plate NMOS MBB of the bootstrap driver is gated
by trk instead of the boosted gate g, in the schematic and in the layout alike.
The bottom plate then stops about a threshold under vdd, so the boosted gate falls
short at high inputs and the switch resistance bends up there. The model bench
fits that curve from its switch simulation, and the model's 4096-point SFDR row
(model_sfdr_4096) must fail.
Written by tests/faults/make_patch.sh from cells/amux_sw.spice and layout/amux_sw.py.
" \
  cells/amux_sw.spice \
  's/^xmbb in g b pw \(.*\)\$ .*/xmbb in trk b pw \1$ gated by trk, so b stops about a threshold under vdd/' \
  layout/amux_sw.py \
  's/^    # MP2 and MDET on the top row; the wider MBB under the gap between them, its gate up through it$/    # MP2 and MDET on the top row on g; the wider MBB under the gap between them, on trk from below/
s/^\(    ("xmbb", .*\)\[gate(0\.15, None)\]/\1[gate(0.15, B, -0.2)]/
s/^for device in (mp2, mbb):$/for device in (mp2,):/
s/^wire("met1", (mdet\.col("in"), ROW_Y + 0\.12), (mdet\.col("in"), IN_Y), (pair\.col("in"), IN_Y), (pair\.col("in"), YA + 0\.2))$/&\
\
# Take the MBB gate on met2 to the trk riser\
contact("mcon", *mbb.pin())\
contact("via", *mbb.pin())\
wire("met2", mbb.pin(), (TRK_X, mbb.pin()[1]))\
contact("via2", TRK_X, mbb.pin()[1])/'

# A dropped scan_en ends the track at the next clock edge
write_patch stop_cuts_track \
"Deliberate test bug: the sequencer ends a track at the next clock edge when
scan_en drops, instead of letting it run its 40 ns, so a stop in the first
half of a track cuts it short. seq_bench's track-time check must fail
(sequencer_bench).
Written by tests/faults/make_patch.sh from rtl/amux_seq.sv.
" \
  rtl/amux_seq.sv \
  's/^      PH_TRK1:           phase_next = PH_TRK2;$/      PH_TRK1:           phase_next = scan_en ? PH_TRK2 : PH_HOLD;  \/\/ a dropped scan_en ends the track here/'
