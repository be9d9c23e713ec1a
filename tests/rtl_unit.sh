#!/usr/bin/env bash
# The loop logic's checks: Verilator lint (-Wall), Yosys synthesis of adpll_ctrl (cell count),
# and the self-checking unit benches tests/cases/rtl_*.sv under Icarus. Logs go to
# build/rtl_unit/ (or $1). Exits non-zero when any check fails or cannot run.
set -u
cd "$(dirname "$0")/.."
out=${1:-build/rtl_unit}
mkdir -p "$out"
pass=0
fail=0

ok()  { echo "ok   $1"; pass=$((pass + 1)); }
bad() { echo "FAIL $1 (log: $2)"; fail=$((fail + 1)); }

# Lint: clean under -Wall, no waivers.
if verilator --lint-only -Wall --top-module adpll_ctrl rtl/*.sv >"$out/lint.log" 2>&1; then
  ok "lint adpll_ctrl (verilator -Wall)"
else
  bad "lint adpll_ctrl" "$out/lint.log"
fi
# The co-simulation wrappers. The settling wrapper carries the behavioural divider
# (model/divider_beh.v), whose registers have initial values for the d_cosim run (a model, not
# synthesised), and whose hold is both cell 1's synchronous load and the asynchronous load of
# cells 2 to 4, as in the transistor divider: PROCASSINIT and SYNCASYNCNET are waived for that
# file alone.
printf '`verilator_config\nlint_off -rule PROCASSINIT -file "*model/divider_beh.v"\nlint_off -rule SYNCASYNCNET -file "*model/divider_beh.v"\n' >"$out/waive.vlt"
if verilator --lint-only -Wall --top-module adpll_cosim rtl/*.sv rtl/cosim/adpll_cosim.v \
     >"$out/lint_adpll_cosim.log" 2>&1; then
  ok "lint adpll_cosim"
else
  bad "lint adpll_cosim" "$out/lint_adpll_cosim.log"
fi
if verilator --lint-only -Wall --top-module settle_cosim "$out/waive.vlt" rtl/*.sv \
     rtl/cosim/settle_cosim.v model/divider_beh.v >"$out/lint_settle_cosim.log" 2>&1; then
  ok "lint settle_cosim"
else
  bad "lint settle_cosim" "$out/lint_settle_cosim.log"
fi

# Synthesis: no latch, and the generic cell count.
if yosys -p 'read_slang rtl/*.sv; synth -top adpll_ctrl; tee -o '"$out"'/stat.txt stat' \
     >"$out/yosys.log" 2>&1 && ! grep -q '\$_DLATCH' "$out/stat.txt"; then
  cells=$(awk '/cells$/ {print $1; exit}' "$out/stat.txt")
  if [ -n "$cells" ]; then
    ok "yosys synth adpll_ctrl: $cells cells"
  else
    bad "yosys cell count missing" "$out/stat.txt"
  fi
else
  bad "yosys synth adpll_ctrl" "$out/yosys.log"
fi

# Unit benches: each must compile, run, exit 0 and print its PASS line.
for tb in tests/cases/rtl_*.sv; do
  name=$(basename "$tb" .sv)
  log="$out/$name.log"
  extra=()
  case $name in rtl_adpll_cosim*) extra=(rtl/cosim/adpll_cosim.v) ;; esac   # the co-simulation wrapper's bench
  if iverilog -g2012 -o "$out/$name.vvp" rtl/*.sv ${extra[@]+"${extra[@]}"} "$tb" >"$log" 2>&1 &&
     vvp -n "$out/$name.vvp" >>"$log" 2>&1 &&
     grep -q "^PASS $name\$" "$log"; then
    ok "$name"
  else
    bad "$name" "$log"
  fi
done

# The reset test (benches/reset.sh): no unknown output after reset; and it fails, not passes,
# when Icarus is not there.
if SIGNOFF_DIR="$out/reset" bash benches/reset.sh >"$out/reset.log" 2>&1 &&
   grep -qx "unknown_outputs = 0" "$out/reset.log"; then
  ok "reset test: unknown_outputs = 0"
else
  bad "reset test" "$out/reset.log"
fi
mkdir -p "$out/notool"
for t in dirname mkdir grep tail vvp; do ln -sf "$(command -v $t)" "$out/notool/$t"; done
if PATH="$out/notool" SIGNOFF_DIR="$out/reset" /bin/bash benches/reset.sh >"$out/reset_notool.log" 2>&1 ||
   ! grep -q "iverilog is missing" "$out/reset_notool.log"; then
  bad "reset test without iverilog did not fail on it" "$out/reset_notool.log"
else
  ok "reset test without iverilog fails"
fi

echo "$pass passed, $fail failed"
[ "$fail" -eq 0 ] && [ "$pass" -gt 0 ]
