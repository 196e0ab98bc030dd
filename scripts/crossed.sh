#!/usr/bin/env bash
# block benches at the crossed corners, and operating-point margins of the drawn blocks' schematics at
# every corner; outside ci, because device probes need the schematic
set -euo pipefail
cd "$(dirname "$0")/.."
out=build/crossed
rm -rf "$out"
mkdir -p "$out"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk} PDK=ihp-sg13g2

# name, process, supply, temperature, passives
corners="typical tt 1.20 27 typ
slow_cold ss 1.08 0 wcs
slow_hot ss 1.08 85 wcs
fast_cold ff 1.32 0 bcs
fast_low_hot ff 1.08 85 wcs
slow_high_cold ss 1.32 0 bcs
typical_wcs tt 1.20 27 wcs
typical_bcs tt 1.20 27 bcs"

# saturation margins
while read -r name process supply temperature passives; do
  for deck in preamp_margins integrator_margins; do
    sed -e "s/mos_tt/mos_$process/" -e "s/res_typ/res_$passives/" -e "s/cap_typ/cap_$passives/" \
        -e "s/hbt_typ/hbt_$passives/" -e "s/^\.temp 27/.temp $temperature/" \
        -e "s/^\.param vdd=1.2/.param vdd=$supply/" -e "s|\.\./spice/|$PWD/spice/|" \
        "sweeps/$deck.sp" > "$out/${deck}_$name.sp"
    (cd "$out" && ngspice -b "${deck}_$name.sp" > "${deck}_$name.log" 2>&1) || { echo "crossed: $deck failed at $name"; exit 1; }
    grep -E '^[a-z0-9_]+ = ' "$out/${deck}_$name.log" | sed "s/^/$name $deck /" >> "$out/margins.txt"
  done
done <<< "$corners"

# shortest bench of each block
for corner in fast_low_hot slow_high_cold typical_wcs typical_bcs; do
  for bench in zin stability noise threshold; do
    signoff sim sweeps/crossed.toml "$bench" --corner "$corner" --samples 0 | tee -a "$out/benches.txt"
  done
done
