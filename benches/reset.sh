#!/usr/bin/env bash
# Reset test of the logic in Icarus (tests/cases/reset_tb.sv): every input unknown before reset,
# known after; prints `unknown_outputs = K`, the output bits still x or z after RUN ckr cycles.
# Exits non-zero when the test cannot run: a missing tool, a compile error, no output line.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/reset}
mkdir -p "$out"
for tool in iverilog vvp; do
  if ! command -v "$tool" >/dev/null; then
    echo "reset: $tool is missing" >&2
    exit 1
  fi
done
if ! iverilog -g2012 -o "$out/reset_tb.vvp" "$root"/rtl/*.sv "$root/tests/cases/reset_tb.sv" \
     >"$out/reset_compile.log" 2>&1; then
  echo "reset: compile failed (log: $out/reset_compile.log)" >&2
  exit 1
fi
if ! vvp -n "$out/reset_tb.vvp" >"$out/reset_run.log" 2>&1; then
  echo "reset: simulation failed (log: $out/reset_run.log)" >&2
  exit 1
fi
line=$(grep -E '^unknown_outputs = [0-9]+$' "$out/reset_run.log" | tail -1)
if [ -z "$line" ]; then
  echo "reset: no unknown_outputs line (log: $out/reset_run.log)" >&2
  exit 1
fi
echo "$line"
