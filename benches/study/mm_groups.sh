#!/usr/bin/env bash
# ==============================================================================
# mm_groups.sh -- each device group's share of sigma(VREF)
# ==============================================================================
# usage: benches/study/mm_groups.sh [SAMPLES]     (default 20; make study-mm)
# Copies of ip/*.sp in build/study/mm_GROUP/ keep the kit's mismatch (mm_ok)
# on one group only; group "all" keeps every device's. A group whose run gives
# no sigma is reported as such and the study goes on to the next.
set -uo pipefail
cd "$(dirname "$0")/../.."
n=${1:-20}
mk() {  # mk GROUP FILE_RE LINE_RE: mm_ok=0 on kit devices not in files FILE_RE on lines LINE_RE
  local d=build/study/mm_$1
  rm -rf "$d"; mkdir -p "$d"
  for f in ip/*.sp; do
    awk -v fre="$2" -v lre="$3" -v file="$(basename "$f")" '
      /^[Xx]/ && / (sg13_lv_nmos|sg13_lv_pmos|npn13G2|rppd) / {
        if (!(file ~ fre && $0 ~ lre)) { print $0 " mm_ok=0"; next } }
      { print }' "$f" > "$d/$(basename "$f")"
  done
}
run() {  # run GROUP: the mc bench on build/study/mm_GROUP
  rm -f build/study/mm_cur; ln -s "mm_$1" build/study/mm_cur
  signoff sim benches/study/study.toml mm --corner tt --samples "$n" \
    --out "build/study/run_$1" > "build/study/run_$1.log" 2>&1
  grep -E 'row mm_sigma' "build/study/run_$1.log" | sed "s/^/$1: /" \
    || echo "$1: no sigma (see build/study/run_$1.log)"
}
mk all '.' '.'
mk npn '^npn_array\.sp$' '.'
mk mp  '^bgr_core\.sp$'  '^XMP'
mk mn  '^sub_mirror\.sp$' '.'
mk res '^bgr_core\.sp$'  '^XR'
mk op1 '^(op1|op1_pair|trim_dac)\.sp$' '.'
mk op2 '^op2\.sp$' '.'
mk su  '^startup\.sp$' '.'
for g in all npn mp mn res op1 op2 su; do run "$g"; done
