#!/bin/sh
# Laurel-Balance pad-skew run
set -eu
root=$(pwd)
variant="$SIGNOFF_DIR/variant"
figures="vm_error_unskewed_mv vm_error_quiet_unskewed_mv supply_dip_unskewed_mv gate_skew_unskewed_ns
  sbg_z_gap_unskewed_ns vm_error_skewed_mv vm_error_quiet_skewed_mv supply_dip_skewed_mv gate_skew_skewed_ns
  sbg_z_gap_skewed_ns added_skew_ns vout_shift_uv vout_shift_quiet_uv"

# copy the netlist and the bench files
echo "pad_skew: copying the netlist into $variant" >&2
rm -rf "$variant"
mkdir -p "$variant/benches" "$variant/spice" "$variant/build"
cp "$SIGNOFF_HEADER" "$variant/header.spice"
cp "$SIGNOFF_NETLIST" "$variant/cells.spice"
cp spice/switches.spice spice/laurel.spice "$variant/spice/"
cp benches/fixture.spice benches/sensor.spice benches/clock.spice benches/pad_skew.spice "$variant/benches/"
cp build/saves.spice "$variant/build/"

# give SBG its own late driver in the copy
echo "pad_skew: applying tests/cases/pad_skew.patch" >&2
patch -p1 --fuzz=0 --no-backup-if-mismatch -d "$variant" < "$root/tests/cases/pad_skew.patch" >&2

# move the gates of SBG and its dummies, the devices of sw_array on s or sb
# with a drain or source on pad_b or vss
awk '
  /^\.subckt sw_array / { inside = 1; sub(/ s sb /, " s sb sbg sbgb ") }
  inside && /^X/ && ($3 == "s" || $3 == "sb") && ($2 == "pad_b" || $2 == "vss" || $4 == "pad_b" || $4 == "vss") {
    $3 = ($3 == "s") ? "sbg" : "sbgb"; moved++
  }
  /^\.ends/ { inside = 0 }
  { print }
  END { print moved > "/dev/stderr" }
' "$variant/cells.spice" > "$variant/cells.moved" 2> "$variant/moved.count"
moved=$(cat "$variant/moved.count")
echo "pad_skew: moved the gates of $moved devices to sbg and sbgb" >&2
[ "$moved" = 7 ] || { echo "pad_skew: expected the 7 devices of SBG and its dummies" >&2; exit 1; }
mv "$variant/cells.moved" "$variant/cells.spice"

# run the loop without and with skew
echo "pad_skew: running the loop twice" >&2
cd "$variant"
if ! ngspice -b benches/pad_skew.spice > run.log 2>&1; then
  tail -n 20 run.log >&2
  exit 1
fi
if grep -q 'simulation(s) aborted' run.log; then
  grep -m 1 'too small' run.log >&2 || true
  echo "pad_skew: ngspice aborted a run" >&2
  exit 1
fi

# print the figures, every one of them or none
for name in $figures; do
  grep -Eq "^$name = [-+0-9.eE]+$" run.log || { echo "pad_skew: run.log lacks $name" >&2; exit 1; }
done
for name in $figures; do
  grep -E "^$name = " run.log
done
grep -E "^Total analysis time" run.log | tail -n 1 >&2
