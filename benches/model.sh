#!/usr/bin/env bash
# model bench at one corner: lna_det and the core with its inductors, each alone and in both modes, give
# the parameters of model/lna_model.sv; the model in Icarus gives IIP3 and its tone gain in both modes,
# which are held against the whole lna_afe (benches/sp.sp, sp_bypass.sp and twotone.sp).
set -euo pipefail
root=$(pwd)
: "${SIGNOFF_DIR:?run this through signoff}" "${SIGNOFF_HEADER:?run this through signoff}" "${SIGNOFF_NETLIST:?run this through signoff}"
py="$root/.venv/bin/python"
run="$SIGNOFF_DIR"

# deck NAME FOLDER [LINE]: the bench's deck under the corner's header and cells, with LINE ahead of its body
deck() {
  local name=$1 folder=$2 line=${3:-}
  mkdir -p "$folder"
  {
    head -n 1 "benches/$name.sp"
    cat "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST"
    if [ -n "$line" ]; then echo "$line"; fi
    tail -n +2 "benches/$name.sp" | sed "s|\$ROOT|$root|g"
  } > "$folder/$name.sp"
}

# A failed measure keeps its old value in ngspice, so it voids the run like an error does.
simulate() {
  local name=$1 folder=$2
  (cd "$folder" && ngspice -b "$name.sp" > "$name.log" 2>&1) || { echo "model: ngspice failed on $name, see $folder/$name.log" >&2; exit 1; }
  if grep -qiE '^(error|.*fatal)| failed!$' "$folder/$name.log"; then
    echo "model: ngspice reported an error in $name, see $folder/$name.log" >&2
    exit 1
  fi
}

# detector alone: its load on the tank, then its law
deck model_det_load "$run"
simulate model_det_load "$run"
c_det=$("$py" -m rfpost.model load "$run" | awk '$1 == "c_det_f" && $2 == "=" { print $3 }')
[ -n "$c_det" ] || { echo "model: no detector capacitance from $run/det_y.txt" >&2; exit 1; }
deck model_det "$run"
simulate model_det "$run"

# core with its inductors alone, the detector's capacitance at the tank, in high gain and in bypass
deck model_core "$run" ".param c_det=$c_det"
simulate model_core "$run"
deck model_core_bypass "$run" ".param c_det=$c_det"
simulate model_core_bypass "$run"

# the whole lna_afe: S-parameters in both modes (the gain row's definition, and S11 for the model's pin)
# and two tones
deck sp "$run/afe"
simulate sp "$run/afe"
"$py" -m rfpost.sp "$run/afe" > "$run/afe/sp_figures.txt"
deck sp_bypass "$run/afe_bypass"
simulate sp_bypass "$run/afe_bypass"
"$py" -m rfpost.sp "$run/afe_bypass" > "$run/afe_bypass/sp_figures.txt"
# A command bench gets no kit cells from signoff, and the deck's mode pins are driven through kit buffers.
deck twotone "$run/twotone" ".include ${PDK_ROOT:?}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
simulate twotone "$run/twotone"

# parameters
"$py" -m rfpost.model params "$run"

# the model in Icarus at those parameters, in high gain at -30 dBm and in bypass at -20 dBm
iverilog -g2012 -DMODEL_PARAMS -I"$run" -o "$run/tones.vvp" model/lna_model.sv tb/lna_model_tones.sv > "$run/iverilog.log" 2>&1 \
  || { echo "model: iverilog failed, see $run/iverilog.log" >&2; exit 1; }
tones() {
  local name=$1
  shift
  vvp -n "$run/tones.vvp" "$@" +record="$run/$name.csv" > "$run/$name.log" 2>&1 \
    || { echo "model: the run $name failed, see $run/$name.log" >&2; exit 1; }
}
tones tones_two +pin_dbm=-30 +tones=2 +params="$run/tones_params.txt"
tones tones_one +pin_dbm=-30 +tones=1
tones tones_bypass_two +pin_dbm=-20 +tones=2 +bypass=1
tones tones_bypass_one +pin_dbm=-20 +tones=1 +bypass=1

"$py" -m rfpost.model tones "$run"
