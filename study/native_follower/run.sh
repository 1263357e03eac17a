#!/bin/sh
set -eu

study=$(cd "$(dirname "$0")" && pwd)
out=${1:-build/native_follower}
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
models=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
export OMP_NUM_THREADS=1

mkdir -p "$out"
out=$(cd "$out" && pwd)
: > "$out/figures.txt"

# CORNERS
# The follower has no resistor or capacitor, so the R and C column of the
# corner table is not needed and the plain process sections are loaded.
while read -r corner process vdd temp; do
  dir=$out/$corner
  mkdir -p "$dir"
  printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' > "$dir/.spiceinit"
  printf '.lib "%s" %s\n.temp %s\n.param vdd=%s\n' "$models" "$process" "$temp" "$vdd" > "$dir/corner.spice"
  (cd "$dir" && ngspice -b "$study/follower.spice" > run.log 2>&1)
  grep -E '^(vdd|vdsat|gate|gain) ' "$dir/run.log" | sed "s/^/$corner /" >> "$out/figures.txt"
done <<CORNERS
tt      tt 1.20  27
ss_cold ss 1.08 -40
ss_hot  ss 1.08 125
ff_cold ff 1.32 -40
ff_hot  ff 1.32 125
sf_cold sf 1.08 -40
fs_hot  fs 1.32 125
CORNERS

# TABLE
awk '
  $2 == "vdd"   { vdd[$1] = $3; corners[++count] = $1 }
  $2 == "vdsat" { m5[$1] = $3; m6[$1] = $4 }
  $2 == "gate"  { gate[$1, $3] = $4; vgs[$1, $3] = $5 }
  $2 == "gain"  { split($3, part, "."); gain[$1, substr(part[1], 2)] = $4 }
  END {
    split("lvt_vss lvt_out lvt_wide nvt3 nvt3_long nvt5", devices, " ")
    printf "%-8s %-10s %7s %7s %9s %6s %9s %9s\n", "corner", "device", "gate", "vgs", "headroom", "gain", "m5_vdsat", "m6_vdsat"
    for (i = 1; i <= count; i++) {
      c = corners[i]
      for (d = 1; d <= 6; d++) {
        name = devices[d]
        printf "%-8s %-10s %7.3f %7.3f %9.3f %6.3f %9.3f %9.3f\n", c, name, gate[c, name], vgs[c, name], vdd[c] - gate[c, name], gain[c, name], m5[c], m6[c]
      }
    }
  }' "$out/figures.txt" | tee "$out/table.txt"
