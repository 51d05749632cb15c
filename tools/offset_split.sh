#!/usr/bin/env bash
# Output offset by device group: 30 fixed-seed mismatch samples of the feedthrough bench at tt with the kit's
# mismatch switched off (mm_ok=0) on every device outside one group at a time. signoff computes the statistics;
# this script only writes the netlist variants and collects the offset sigma that signoff prints.
set -euo pipefail
cd "$(dirname "$0")/.."
out=build/split
mkdir -p "$out"

# group: leaf and instance names (regular expression on the instance name)
groups=(
  "load_sinks nq_load ^XM[12]$"
  "quad nq_core ^XM[1-4]$"
  "m6 nq_adders ^XM6[1-4]$"
  "vtoi nq_adders ^XMv[1-4]$"
  "fvf_sinks nq_adders ^XMf[1-4]$"
  "regulators nq_adders ^XM(a|b|ta|tb|ca|cb|oa|ob|db|eb)[1-4]$|^XRd[1-4]$|^XMr[pnd]$"
  "cmfb nq_load ^XM([3-9]|10)$"
  "followers nq_load ^XM(12|16|20|21)$"
  "load_resistors nq_load ^XR[1-8]$"
  "core_tail nq_core ^XMt[ab]$"
  "bias_references nq_bias ."
)

cat > "$out/split.toml" <<TOML
# Written by tools/offset_split.sh: the sign-off benches on netlists with mismatch in one device group only
include = "signoff/notch_quad.limits.toml"
name = "offset_split"
[vars]
group = "quad"
[library]
cells = ["nq_bias", "nq_adders", "nq_core", "nq_load"]
schematic = "$out/\$group/{cell}.spice"
[spice]
options = "reltol=1e-4 method=gear"
[[bench]]
name = "feedthrough"
deck = "benches/feedthrough.sp"
post = "python3 -m nqmeas feedthrough ft_sweep.dat ft_fs.dat"
TOML

printf '| Group | Offset sigma (mV) | Offset sigma (%%FS) |\n|---|---|---|\n'
for entry in "${groups[@]}" "all - ."; do
  read -r name leaf pattern <<<"$entry"
  mkdir -p "$out/$name"
  for cell in nq_bias nq_adders nq_core nq_load; do
    awk -v leaf="$leaf" -v cell="$cell" -v pat="$pattern" '
      /^X/ && !(cell == leaf && $1 ~ pat) && !(leaf == "-") { print $0 " mm_ok=0"; next } { print }
    ' "build/netlist/$cell.spice" >"$out/$name/$cell.spice"
  done
  log="$out/$name.log"
  signoff sim "$out/split.toml" feedthrough --corner tt -D group="$name" --out "$out/run_$name" >"$log" 2>&1
  sigma=$(grep -o 'offset_mv=[^,]*' "$log" | grep -o 'sigma [0-9.e+-]*' | awk '{print $2}')
  pct=$(grep -o 'offset_pct=[^,]*' "$log" | grep -o 'sigma [0-9.e+-]*' | awk '{print $2}')
  [ -n "$sigma" ] && [ -n "$pct" ] || { echo "no offset figure for $name; see $log"; exit 1; }
  echo "| $name | $sigma | $pct |"
done
