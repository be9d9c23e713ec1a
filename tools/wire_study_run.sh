#!/bin/bash
# The doubled-wire study: one bench at one corner with every wire load doubled, by `signoff sim`
# on the configuration that tools/wire_study.py config wrote in build/wire_study. signoff empties
# a bench's folder at its next run, so the run's small files (values.csv, table.md, command.log,
# header.spice) are kept in build/wire_study/runs/BENCH/CORNER with run.txt: the command, the
# commit, start and end (UTC), exit code, wall and CPU seconds (signoff, the bench and its ngspice).
# With "asis", the bench as written (build/wire_study/adpll_wire2x_asis.toml), kept in
# build/wire_study/asis/BENCH/CORNER; with "1x", the sign-off configuration itself (1x wire loads),
# kept in build/wire_study/runs1x/BENCH/CORNER ("1xw": the same through tools/wire_study_bench.py,
# for WIRE_STUDY_WORKERS).
#   bash tools/wire_study_run.sh BENCH CORNER [asis|1x|1xw]
set -u
bench=$1 corner=$2
name=adpll_wire2x dst=build/wire_study/runs/$bench/$corner
config=build/wire_study/$name.toml
if [ "${3:-}" = asis ]; then name=adpll_wire2x_asis dst=build/wire_study/asis/$bench/$corner config=build/wire_study/$name.toml; fi
if [ "${3:-}" = 1x ]; then name=adpll dst=build/wire_study/runs1x/$bench/$corner config=signoff/adpll.toml; fi
if [ "${3:-}" = 1xw ]; then name=adpll_1x_wrapped dst=build/wire_study/runs1x/$bench/$corner config=build/wire_study/$name.toml; fi
test -f "$config" || { echo "wire study: no $config (make wire-study writes it)" >&2; exit 2; }
src=build/signoff/$name.sim.$bench/spec
rm -rf "$dst"; mkdir -p "$dst"
commit=$(git rev-parse HEAD)
git diff --quiet HEAD -- analog benches model rtl signoff tools/wire_study_bench.py || commit="$commit with uncommitted changes"
start=$(date -u +%FT%TZ)
TIMEFORMAT="%R %U %S"
{ time signoff sim "$config" "$bench" --corner "$corner" >"$dst/signoff_sim.log" 2>&1 ; } 2>"$dst/time.txt"
rc=$?
end=$(date -u +%FT%TZ)
read -r wall user sys <"$dst/time.txt"
workers=${WIRE_STUDY_WORKERS:-3}
cp "$src/values.csv" "$src/table.md" "$dst/" 2>/dev/null
cp "$src/$bench/$corner/command.log" "$src/$bench/$corner/header.spice" "$dst/" 2>/dev/null
cat >"$dst/run.txt" <<EOT
command = signoff sim $config $bench --corner $corner
commit = $commit
start = $start
end = $end
exit = $rc
wall_s = $wall
cpu_s = $(echo "$user + $sys" | bc)
workers = $workers
EOT
cat "$dst/run.txt"
exit $rc
