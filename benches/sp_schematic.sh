#!/usr/bin/env bash
# sp bench on the committed schematics, whatever the configuration simulates elsewhere. A drawn block's
# schematic leaves out its estimated wire loads, which LVS would not see, so they are put back here from
# design/wires before its .ends.
set -euo pipefail
root=$(pwd)
: "${SIGNOFF_DIR:?run this through signoff}" "${SIGNOFF_HEADER:?run this through signoff}"
deck="$SIGNOFF_DIR/sp_schematic.sp"

with_wires() {
  local cell=$1 wires="$root/design/wires/$1.spice"
  if [ -f "$wires" ]; then
    awk -v cell="$cell" -v wires="$wires" '
      tolower($1) == ".ends" && tolower($2) == cell { while ((getline line < wires) > 0) print line; found = 1 }
      { print }
      END { if (!found) exit 1 }' "$root/design/$cell.spice"
  else
    cat "$root/design/$cell.spice"
  fi
}

{
  echo "prairie-lna sp_schematic: S-parameters of lna_afe on the committed schematics"
  cat "$SIGNOFF_HEADER"
  echo ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
  echo ".include $SIGNOFF_NETLIST"
  for cell in lna_core lna_bias lna_det lna_mux; do with_wires "$cell"; done
  tail -n +2 benches/sp.sp | sed "s|\$ROOT|$root|g"
} > "$deck"

cd "$SIGNOFF_DIR"
ngspice -b "$deck" > sp_schematic.log 2>&1 || { echo "sp_schematic: ngspice failed, see $SIGNOFF_DIR/sp_schematic.log" >&2; exit 1; }
if grep -qiE '^(error|.*fatal)' sp_schematic.log; then echo "sp_schematic: ngspice reported an error, see $SIGNOFF_DIR/sp_schematic.log" >&2; exit 1; fi
cd "$root"
"$root/.venv/bin/python" -m rfpost.sp "$SIGNOFF_DIR"
