#!/usr/bin/env bash
# Builds the d_cosim libraries of the loop logic with ngspice's vlnggen script (Verilator):
#   OUT/adpll/adpll_cosim.so    adpll_ctrl alone                  (rtl/cosim/adpll_cosim.v)
#   OUT/settle/settle_cosim.so  adpll_ctrl + model/divider_beh.v  (rtl/cosim/settle_cosim.v)
# Usage: rtl/cosim/build.sh OUT [adpll|settle|all] [-GNAME=VALUE ...]   (default all; the -G
#        parameters go to Verilator: the wrappers' register straps, e.g. -GCTRL_RST=7
#        -GPRESET_C_RST=15, and adpll_cosim's START_LOCKED)
# vlnggen writes into its working folder and exits 0 even when Verilator or g++ failed, so each
# library is removed first and must exist afterwards, and the port order that d_cosim will see
# (the model header's, as vlnggen copied it into inputs.h / outputs.h) is checked against the
# wrapper's tables: din<k> and dout<k> with their widths, most significant first.
# vlnggen names the library after the first *.v argument, so the wrapper comes first; .sv files
# pass through vlnggen to Verilator unchanged (it only looks at names ending in .v). The divider's
# port `ref` is a SystemVerilog keyword and is written escaped (\ref ) on both sides.
set -euo pipefail

if [ $# -lt 1 ]; then
  echo "usage: $0 OUT [adpll|settle|all]" >&2
  exit 2
fi
root=$(cd "$(dirname "$0")/../.." && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)
what=${2:-all}
shift $(($# < 2 ? $# : 2))
params=("$@")

build() { # name top sources...
  local name=$1 top=$2
  shift 2
  local dir="$out/$name"
  rm -rf "$dir"
  mkdir -p "$dir"
  (cd "$dir" && ngspice vlnggen -- --no-timing --top-module "$top" ${params[@]+"${params[@]}"} "$@" >build.log 2>&1) || true
  if [ ! -s "$dir/$top.so" ]; then
    echo "$name: $dir/$top.so was not built (log: $dir/build.log)" >&2
    return 1
  fi
  local nin nout
  # VL_DATA(8,din7,5,0) -> din7[5:0]
  local pick='s/^VL_DATA([0-9]*,\([a-z0-9]*\),\([0-9]*\),\([0-9]*\))$/\1[\2:\3]/p'
  nin=$(sed -n "$pick" "$dir/${top}_obj_dir/inputs.h" | tr '\n' ' ')
  nout=$(sed -n "$pick" "$dir/${top}_obj_dir/outputs.h" | tr '\n' ' ')
  echo "$nin" >"$dir/ports_in.txt"
  echo "$nout" >"$dir/ports_out.txt"
  if [ "$nin" != "$want_in" ] || [ "$nout" != "$want_out" ]; then
    echo "$name: d_cosim port order is '$nin' / '$nout', expected '$want_in' / '$want_out'" >&2
    return 1
  fi
  echo "$dir/$top.so"
}

sv=("$root"/rtl/*.sv)

if [ "$what" = adpll ] || [ "$what" = all ]; then
  # din 48 bits, dout 63 bits (rtl/cosim/adpll_cosim.v)
  want_in="din5[7:0] din4[7:0] din3[7:0] din2[7:0] din1[7:0] din0[7:0] "
  want_out="dout7[6:0] dout6[7:0] dout5[7:0] dout4[7:0] dout3[7:0] dout2[7:0] dout1[7:0] dout0[7:0] "
  build adpll adpll_cosim "$root/rtl/cosim/adpll_cosim.v" "${sv[@]}"
fi
if [ "$what" = settle ] || [ "$what" = all ]; then
  div=$root/model/divider_beh.v
  if [ ! -f "$div" ]; then
    echo "settle: $div is missing" >&2
    exit 1
  fi
  # din 50 bits, dout 64 bits (rtl/cosim/settle_cosim.v)
  want_in="din6[1:0] din5[7:0] din4[7:0] din3[7:0] din2[7:0] din1[7:0] din0[7:0] "
  want_out="dout7[7:0] dout6[7:0] dout5[7:0] dout4[7:0] dout3[7:0] dout2[7:0] dout1[7:0] dout0[7:0] "
  build settle settle_cosim "$root/rtl/cosim/settle_cosim.v" "$div" "${sv[@]}"
fi
