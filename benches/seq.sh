#!/usr/bin/env bash
# The sequencer's self-checking testbench around the model, and its reset test on the RTL and on the
# flow's synthesised netlist with the kit's cell models, all in Icarus.
set -uo pipefail
root=$(pwd)
: "${SIGNOFF_DIR:?run this through signoff}"
netlist="$root/build/flow/results/ihp-sg13g2/lna_seq/base/1_2_yosys.v"
cells="${PDK_ROOT:?}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
status=0

fail() {
  echo "seq: $*" >&2
  status=1
}

# The kit's cell models carry specify blocks that Icarus reads with a "sorry" for each edge-sensitive
# ifnone path; those lines are dropped from the screen (kept in the log), every other message is shown.
compile() {
  local name=$1
  shift
  if ! iverilog -g2012 -o "$SIGNOFF_DIR/$name.vvp" "$@" > "$SIGNOFF_DIR/$name.compile.log" 2>&1; then
    grep -v "sorry: ifnone with an edge-sensitive path" "$SIGNOFF_DIR/$name.compile.log" >&2
    fail "$name did not compile, see $SIGNOFF_DIR/$name.compile.log"
    return 1
  fi
  grep -v "sorry: ifnone with an edge-sensitive path" "$SIGNOFF_DIR/$name.compile.log" >&2
  return 0
}

# one run, one figure: prints the figure's value, or nothing when the run or the figure failed
run() {
  local name=$1 figure=$2 values
  if ! vvp -n "$SIGNOFF_DIR/$name.vvp" > "$SIGNOFF_DIR/$name.log" 2>&1; then
    fail "$name did not run, see $SIGNOFF_DIR/$name.log"
    return 1
  fi
  grep -E "^(FAIL|UNKNOWN)" "$SIGNOFF_DIR/$name.log" >&2
  values=$(sed -n "s/^$figure = \([0-9][0-9]*\)$/\1/p" "$SIGNOFF_DIR/$name.log")
  if [ "$(printf '%s\n' "$values" | grep -c .)" -ne 1 ]; then
    fail "$name printed no single $figure, see $SIGNOFF_DIR/$name.log"
    return 1
  fi
  echo "$values"
}

# self-checking testbench
if compile seq_tb -s lna_seq_tb tb/lna_seq_tb.sv rtl/lna_seq.sv model/lna_model.sv &&
   failures=$(run seq_tb failures); then
  echo "failures = $failures"
else
  status=1
fi

# reset test, RTL and synthesised netlist
unknowns=()
if compile reset_rtl -s lna_seq_reset tb/lna_seq_reset.sv rtl/lna_seq.sv &&
   count=$(run reset_rtl reset_unknowns); then
  echo "reset test on the RTL: $count unknown outputs"
  unknowns+=("$count")
else
  status=1
fi
if [ ! -f "$netlist" ]; then
  fail "no synthesised netlist at $netlist (the flow's 1_2_yosys.v): run the flow first"
elif compile reset_gates -s lna_seq_reset tb/lna_seq_reset.sv "$netlist" "$cells/sg13g2_udp.v" \
     "$cells/sg13g2_stdcell.v" && count=$(run reset_gates reset_unknowns); then
  echo "reset test on the synthesised netlist: $count unknown outputs"
  unknowns+=("$count")
else
  status=1
fi
if [ "${#unknowns[@]}" -eq 2 ]; then
  echo "reset_unknowns = $((unknowns[0] + unknowns[1]))"
fi

exit $status
