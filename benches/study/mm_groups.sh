#!/usr/bin/env bash
# ==============================================================================
# mm_groups.sh -- each device group's share of a mismatch spread
# ==============================================================================
# usage: benches/study/mm_groups.sh [SAMPLES [BENCH [GROUP...]]]
#   BENCH mm: sigma(VREF), DC trim search (default; make study-mm, 20 samples)
#   BENCH tc: the tc bench's TC, each sample (make study-tc, 10 samples)
# Copies of ip/*.sp in build/study/mm_GROUP/ keep the kit's mismatch (mm_ok)
# on one group only; group "all" keeps every device's. The kit draws only for
# devices with mm_ok on, so a sample's draws differ from group to group: the
# groups compare as spreads over their samples. A group whose run gives no
# figure is reported as such and the study goes on to the next.
set -uo pipefail
cd "$(dirname "$0")/../.."
n=${1:-20}
bench=${2:-mm}
shift $(( $# < 2 ? $# : 2 ))
case $bench in
  mm) row=mm_sigma ;;
  tc) row=tcmm_tc
      bench=tcmm
      # the tc bench on the copies: its top and sources from build/study/mm_cur
      mkdir -p build/study
      sed 's#ip/#build/study/mm_cur/#' benches/dut.inc > build/study/dut_mm.inc
      sed 's#^\.include benches/dut\.inc$#.include build/study/dut_mm.inc#' benches/tc.sp \
        > build/study/tcmm.sp
      grep -q '^\.include build/study/dut_mm\.inc$' build/study/tcmm.sp \
        || { echo "mm_groups.sh: benches/tc.sp has no '.include benches/dut.inc'" >&2; exit 2; } ;;
  *)  echo "mm_groups.sh: BENCH is mm or tc, not '$bench'" >&2; exit 2 ;;
esac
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
run() {  # run GROUP: the bench on build/study/mm_GROUP
  local log=build/study/run_${bench}_$1.log
  rm -f build/study/mm_cur; ln -s "mm_$1" build/study/mm_cur
  signoff sim benches/study/study.toml "$bench" --corner tt --samples "$n" \
    --out "build/study/run_${bench}_$1" > "$log" 2>&1
  grep -E "row $row" "$log" | sed "s/^/$1: /" || echo "$1: no figure (see $log)"
}
mk all '.' '.'
mk npn '^npn_array\.sp$' '.'
mk mp  '^bgr_core\.sp$'  '^XMP'
mk mn  '^sub_mirror\.sp$' '.'
mk res '^bgr_core\.sp$'  '^XR'
mk op1 '^(op1|op1_pair|trim_dac)\.sp$' '.'
mk op2 '^op2\.sp$' '.'
mk su  '^startup\.sp$' '.'
groups=${*:-all npn mp mn res op1 op2 su}
for g in $groups; do run "$g"; done
