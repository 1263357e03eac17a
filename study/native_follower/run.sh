#!/bin/sh
set -eu

study=$(cd "$(dirname "$0")" && pwd)
out=${1:-build/native_follower}
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
kit=$PDK_ROOT/sky130A/libs.tech/combined
export OMP_NUM_THREADS=1

mkdir -p "$out"
out=$(cd "$out" && pwd)
: > "$out/figures.txt"
: > "$out/warnings.txt"
failed=""

# CORNER SECTIONS
# The generator's resistors must follow the corner's R column, and the plain process sections
# of the combined library hold them at nominal. The kit files are therefore loaded one by one,
# in the order the generator study uses.
sections() {
  process=$1 res=$2 cap=$3
  res_file=$res cap_file=$cap
  [ "$res" = nom ] && res_file=typical
  [ "$cap" = nom ] && cap_file=typical
  printf '.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n'
  printf '.param process_mc_factor=1\n.param mismatch_factor=1\n'
  for name in \
    "continuous/parameters_fet_$process.spice" \
    "continuous/parameters_res_$res.spice" \
    "continuous/parameters_cap_$cap.spice" \
    continuous/models_global.spice \
    continuous/models_fet.spice \
    continuous/models_bjt.spice \
    continuous/models_diodes.spice \
    continuous/models_resistors.spice \
    continuous/models_capacitors.spice \
    "corners/$process.spice" \
    "corners/$process/specialized_cells.spice" \
    "rescap/res_${res_file}__cap_$cap_file.spice" \
    "rescap/res_${res_file}__cap_${cap_file}__lin.spice"
  do
    if [ ! -f "$kit/$name" ]; then
      echo "the kit has no $kit/$name" >&2
      return 1
    fi
    printf '.include "%s"\n' "$kit/$name"
  done
}

# FIGURE CHECK
# Every corner must print each line once, with numbers only. Every servo must hold its node
# within 1 mV, the generator must be running (IBIAS over 1 uA), and the six M10 copies, which
# share gate and drain voltage, must agree within 0.1 %.
check() {
  awk -v corner="$1" '
    function number(text) { return text ~ /^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$/ }
    $1 == "vdd" || $1 == "bias" || $1 == "vdsat" || $1 == "gate" || $1 == "small" {
      key = $1 ($1 == "gate" || $1 == "small" ? " " $2 : "")
      seen[key]++
      first = ($1 == "gate" || $1 == "small") ? 3 : 2
      want = $1 == "gate" ? 8 : $1 == "small" ? 5 : $1 == "bias" ? 4 : $1 == "vdsat" ? 3 : 2
      if (NF != want) { print corner ": " $0 ": expected " want " fields"; bad = 1 }
      for (field = first; field <= NF; field++)
        if (!number($field)) { print corner ": " $0 ": " $field " is not a number"; bad = 1 }
      if ($1 == "bias" && ($4 > 1e-3 || $4 < -1e-3)) { print corner ": M5 servo off by " $4 " V"; bad = 1 }
      if ($1 == "bias" && $2 < 1e-6) { print corner ": IBIAS is " $2 " A, the generator has not started"; bad = 1 }
      if ($1 == "gate" && ($5 > 1e-3 || $5 < -1e-3)) { print corner ": " $2 " servo off by " $5 " V"; bad = 1 }
      if ($1 == "gate") {
        if (low == "" || $6 < low) low = $6
        if (high == "" || $6 > high) high = $6
      }
    }
    END {
      count = split("vdd bias vdsat", single, " ")
      for (item = 1; item <= count; item++) expect[single[item]] = 1
      count = split("lvt_vss lvt_out lvt_wide nvt3 nvt3_long nvt5", devices, " ")
      for (item = 1; item <= count; item++) expect["gate " devices[item]] = 1
      count = split("xlvt_vss xlvt_out xlvt_wide xnvt3 xnvt3_long xnvt5", paths, " ")
      for (item = 1; item <= count; item++) expect["small " paths[item]] = 1
      for (key in expect)
        if (seen[key] != 1) { print corner ": \"" key "\" printed " seen[key] + 0 " times"; bad = 1 }
      if (low <= 0 || high > low * 1.001) { print corner ": the M10 copies sink " low " to " high " A"; bad = 1 }
      for (key in seen)
        if (!(key in expect)) { print corner ": unexpected line \"" key "\""; bad = 1 }
      exit bad
    }'
}

# CORNERS
while read -r corner process vdd temp res cap; do
  dir=$out/$corner
  mkdir -p "$dir"
  printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset rndseed=1\n' > "$dir/.spiceinit"
  if ! sections "$process" "$res" "$cap" > "$dir/corner.spice"; then
    failed="$failed $corner"
    continue
  fi
  printf '.temp %s\n.param vdd=%s\n' "$temp" "$vdd" >> "$dir/corner.spice"

  status=0
  (cd "$dir" && ngspice -b "$study/follower.spice" < /dev/null > run.log 2>&1) || status=$?
  grep -i 'warning' "$dir/run.log" | sed "s/^/$corner: /" >> "$out/warnings.txt" || true
  if [ "$status" -ne 0 ]; then
    echo "$corner: ngspice exited with $status" >&2
    failed="$failed $corner"
    continue
  fi
  # A failed gmin stepping is only noted, because ngspice goes on to source stepping. Past
  # that it falls back to a transient operating point, which has given wrong figures.
  faults=$(grep -iE 'error|abort|singular|iteration limit|source stepping failed|transient op|too small' "$dir/run.log" || true)
  if [ -n "$faults" ]; then
    echo "$faults" | sed "s/^/$corner: /" >&2
    failed="$failed $corner"
    continue
  fi

  sed -E 's/^small x([a-z0-9_]+)\.[^ ]+/small x\1/' "$dir/run.log" |
    grep -E '^(vdd|bias|vdsat|gate|small) ' > "$dir/figures.txt" || true
  if ! check "$corner" < "$dir/figures.txt" >&2; then
    failed="$failed $corner"
    continue
  fi
  sed "s/^/$corner /" "$dir/figures.txt" >> "$out/figures.txt"
done <<CORNERS
tt      tt 1.20  27 nom  nom
ss_cold ss 1.08 -40 high high
ss_hot  ss 1.08 125 high high
ff_cold ff 1.32 -40 low  low
ff_hot  ff 1.32 125 low  low
sf_cold sf 1.08 -40 high high
fs_hot  fs 1.32 125 low  low
CORNERS

if [ -n "$failed" ]; then
  echo "failed corners:$failed (logs under $out)" >&2
  exit 1
fi

# TABLE
# Follower gain is gm / (gm + gmbs + gds + gds of the sink). I9 and IBIAS are in uA.
awk '
  $2 == "vdd"   { vdd[$1] = $3; corners[++count] = $1 }
  $2 == "bias"  { ibias[$1] = $3 * 1e6; i2[$1] = $4 * 1e6 }
  $2 == "vdsat" { m5[$1] = $3; m6[$1] = $4 }
  $2 == "gate"  { gate[$1, $3] = $4; vgs[$1, $3] = $5; i9[$1, $3] = $7 * 1e6; sink_vdsat[$1, $3] = $8; sink_gds[$1, $3] = $9 }
  $2 == "small" { name = substr($3, 2); gain[$1, name] = $4 / ($4 + $5 + $6 + sink_gds[$1, name]) }
  END {
    split("lvt_vss lvt_out lvt_wide nvt3 nvt3_long nvt5", devices, " ")
    printf "%-8s %-10s %7s %7s %9s %6s %9s %9s %7s %9s %6s %6s\n", "corner", "device", "gate", "vgs", "headroom", "gain", "m5_vdsat", "m6_vdsat", "i9_ua", "m10_vdsat", "i2_ua", "ib_ua"
    for (i = 1; i <= count; i++) {
      c = corners[i]
      for (d = 1; d <= 6; d++) {
        name = devices[d]
        printf "%-8s %-10s %7.3f %7.3f %9.3f %6.3f %9.3f %9.3f %7.2f %9.3f %6.2f %6.2f\n", c, name, gate[c, name], vgs[c, name], vdd[c] - gate[c, name], gain[c, name], m5[c], m6[c], i9[c, name], sink_vdsat[c, name], i2[c], ibias[c]
      }
    }
  }' "$out/figures.txt" | tee "$out/table.txt"
