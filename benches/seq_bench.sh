#!/usr/bin/env bash
set -euo pipefail

work="${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
pdk="${PDK_ROOT:-/opt/pdk}"
cells=""
for dir in "$pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog" "$pdk/libs.ref/sg13g2_stdcell/verilog" \
           /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog; do
  if [[ -f "$dir/sg13g2_stdcell.v" ]]; then cells="$dir"; break; fi
done
[[ -n "$cells" ]] || { echo "sg13g2_stdcell.v not found" >&2; exit 1; }

# compile
iverilog -g2012 -s seq_tb -o "$work/seq_tb.vvp" tests/rtl/seq_tb.sv rtl/sequencer.sv \
  "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" > "$work/iverilog.log" 2>&1 \
  || { cat "$work/iverilog.log" >&2; exit 1; }

# simulate
(cd "$work" && vvp -n seq_tb.vvp > vvp.log 2>&1) || { tail -n 20 "$work/vvp.log" >&2; exit 1; }
grep '^FAIL' "$work/vvp.log" >&2 || true

line=$(grep -E '^failures = [0-9]+$' "$work/vvp.log" | tail -n 1) \
  || { echo "no summary line in vvp.log" >&2; exit 1; }
grep -q '\$finish called' "$work/vvp.log" || { echo "simulation did not finish" >&2; exit 1; }
echo "$line"
