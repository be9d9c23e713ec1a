#!/usr/bin/env bash
# adpll_ctrl through the stock OpenROAD flow ($FLOW_HOME, asap7) in a run folder of its own:
#   flow/run.sh RUN_DIR [STEP ...]
# STEP: synth floorplan place cts grt route final, in this order (default: all of them). A later
# call goes on from the results an earlier one left in RUN_DIR (bench flow times the tree's
# results before it routes). Synthesis to detailed route, then the final report's step alone:
# the routed design, its RCX parasitics and constraints (6_final.odb, 6_final.spef,
# 6_final.sdc); no GDS, fill or IR drop.
# Each step is one make target of the flow, run by flow/bounded_step.py: a hung step is killed,
# the files it wrote removed and the step run once more, said in RUN_DIR/flow.log, on stderr and
# in RUN_DIR/retries.txt (one line a retry); a second hang fails.
# Threads: 4 for every step but detailed route, which gets $(nproc) - 2 (at least 1), or
# ROUTE_CORES; see below.
# Prints the flow's wall and CPU minutes (every child process) as its last line.
set -euo pipefail
[ $# -ge 1 ] || { echo "usage: flow/run.sh RUN_DIR [STEP ...]" >&2; exit 2; }
: "${FLOW_HOME:?FLOW_HOME is not set: the folder of the OpenROAD flow}"
here="$(cd "$(dirname "$0")" && pwd)"
mkdir -p "$1"
run="$(cd "$1" && pwd)"
shift
case "$run" in "$FLOW_HOME"|"$FLOW_HOME"/*) echo "flow/run.sh: the run folder lies in FLOW_HOME" >&2; exit 2 ;; esac
all_steps=(synth floorplan place cts grt route final)
steps=("$@")
[ ${#steps[@]} -gt 0 ] || steps=("${all_steps[@]}")

# ABC and the flow's helpers write temporary files: keep them in the run folder
mkdir -p "$run/tmp" "$run/xdg"
chmod 700 "$run/xdg"
export TMPDIR="$run/tmp" XDG_RUNTIME_DIR="$run/xdg"
export TERM=xterm   # unset or dumb under signoff, yosys-abc's prompt never came: synthesis hung
                    # (failure note "flow: synthesis stood still for 10 minutes in ABC")

base=asap7/adpll_ctrl/base
# Detailed route's threads: the machine's cores less two. In CI the flow is the last bench of
# the spec phase and the loop bench's ngspice at ff (one thread) runs beside its detailed route;
# one more core is left for the rest (make, the flow's log, CI itself), so that none of the
# router's threads waits for a core. The other steps keep 4: their time is mostly one thread.
# nproc without OMP_NUM_THREADS: signoff sets it to 1 for a bench, and nproc takes it for the
# machine's count (detailed route then ran on one thread: failure note "flow: detailed route
# ran on one thread under signoff").
# ROUTE_CORES=N sets it instead, to compare thread counts.
route_cores=${ROUTE_CORES:-$(( $(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc) - 2 ))}
[[ "$route_cores" =~ ^[0-9]+$ ]] || { echo "flow/run.sh: ROUTE_CORES=$route_cores is not a count" >&2; exit 2; }
[ "$route_cores" -ge 1 ] || route_cores=1

# Bounds of a step (flow/bounded_step.py). Hung: no CPU time in the step's whole process tree
# for 180 s while it has not finished. Every step of this flow computes without a pause (yosys,
# ABC, openroad; none waits for input), and a live process on a loaded machine still gets CPU
# every second, so three minutes with none at all is a blocked tree (ABC waiting in readline
# while yosys waits for its reply), not a slow machine. As a last resort a step is also hung at
# a wall-time bound of ten times its time here or more (4 cores, 2026-12-22, bench flow on
# commit f8e4661: synthesis 1.5 minutes, floorplan 0.5, placement 2, the tree 1 (4.5 for a logic
# 1.3 ns short that ran its repair to its bound), global route 0.5, detailed route 10.6, the final
# report 0.5), so that only a step that spins without end meets it.
idle_s=180
declare -A limit_min=([synth]=15 [floorplan]=10 [place]=20 [cts]=45 [grt]=10 [route]=120 [final]=10)
declare -A targets=(
  [synth]="synth" [floorplan]="floorplan" [place]="place" [cts]="cts" [grt]="grt" [route]="route"
  [final]="$run/logs/$base/6_report.log $run/results/$base/6_final.sdc")

for step in "${steps[@]}"; do
  [ -n "${targets[$step]:-}" ] || { echo "flow/run.sh: no step $step (steps: ${all_steps[*]})" >&2; exit 2; }
done

touch "$run/retries.txt" "$run/flow.log"
start=$SECONDS
status=0
for step in "${steps[@]}"; do
  cores=4
  if [ "$step" = route ]; then cores=$route_cores; echo "flow/run.sh: detailed route on $cores threads" >&2; fi
  echo "=== flow/run.sh: step $step, NUM_CORES=$cores, $(date -u +%FT%TZ)" >>"$run/flow.log"
  # shellcheck disable=SC2086  # the final step's two targets
  /usr/bin/python3 "$here/bounded_step.py" --name "$step" --idle "$idle_s" --limit $(( ${limit_min[$step]} * 60 )) \
    --log "$run/flow.log" --record "$run/retries.txt" \
    --keep "$run/results" --keep "$run/logs" --keep "$run/reports" --keep "$run/objects" --keep "$run/tmp" -- \
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$run" \
      FLOW_HOME="$FLOW_HOME" NUM_CORES="$cores" ${targets[$step]} || status=$?
  [ $status -eq 0 ] || { echo "flow/run.sh: step $step failed (exit $status)" >&2; break; }
done
times >"$run/times.txt"
awk -v wall=$((SECONDS - start)) 'NR == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/)
  printf "flow: %.1f minutes wall, %.1f CPU minutes\n", wall / 60, (u[1] * 60 + u[2] + s[1] * 60 + s[2]) / 60 }' \
  "$run/times.txt"
if [ $status -ne 0 ]; then
  echo "flow/run.sh: the flow failed (exit $status); the end of $run/flow.log:" >&2
  tail -n 30 "$run/flow.log" >&2
fi
exit $status
