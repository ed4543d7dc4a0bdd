#!/usr/bin/env bash
# ==============================================================================
# records.sh -- the model records at one corner
# ==============================================================================
# usage: model/records.sh [--record trim|offsets|mismatch] CORNER [PARAMS]
# PARAMS defaults to the sign-off run's model_params.txt at CORNER; {corner}
# in it stands for CORNER. Writes
# build/records/CORNER/: RECORD.txt (figures), RECORD.csv (table), RECORD.run
# (the parameter set and commit), or RECORD.failed (why it could not run);
# RECORDS_OUT moves build/records.
set -uo pipefail
cd "$(dirname "$0")/.."
records="trim offsets mismatch"
sources="rtl/wetgap_ctrl.sv model/wetgap_model.sv model/wetgap_pair.sv model/records_tb.sv model/records.py"
limits=signoff/wetgap.limits.toml

fail() { echo "records.sh: $*" >&2; exit 2; }

# ---- arguments ----
if [ "${1:-}" = "--record" ]; then
  case " $records " in *" ${2:-} "*) ;; *) fail "--record '${2:-}': one of $records";; esac
  records=$2
  shift 2
fi
[ $# -ge 1 ] && [ $# -le 2 ] || fail "usage: model/records.sh [--record trim|offsets|mismatch] CORNER [PARAMS]"
corner=$1
params=${2:-build/signoff/wetgap/spec/model/$corner/model_params.txt}
params=${params//\{corner\}/$corner}

# ---- the corner's supply and temperature, from the specification's rows ----
read -r vdd temp < <(awk -v want="$corner" '
  /^\[\[/            { inside = ($0 == "[[corner]]"); name = "" }
  inside && /^name/  { gsub(/[" ]/, ""); sub(/name=/, ""); name = $0 }
  inside && /^vdd/   { gsub(/ /, ""); sub(/vdd=/, ""); vdd[name] = $0 }
  inside && /^temp/  { gsub(/ /, ""); sub(/temp=/, ""); temp[name] = $0 }
  END                { if (want in vdd && want in temp) print vdd[want], temp[want] }' "$limits")
[ -n "${vdd:-}" ] && [ -n "${temp:-}" ] || fail "no corner '$corner' in $limits"

# ---- the parameter set; a record that cannot run says why in RECORD.failed ----
out=${RECORDS_OUT:-build/records}/$corner
mkdir -p "$out"
for record in $records; do
  rm -f "$out/$record".{txt,csv,run,failed,log,figures,err,vvp} "$out/${record}_bench.csv"
done
case " $records " in *" mismatch "*) rm -f "$out/mismatch_codes.csv" ;; esac
failed() {  # failed RECORD TEXT
  echo "$2" > "$out/$1.failed"
  echo "records.sh: $1 at $corner: $2" >&2
}
problem=
if [ ! -f "$params" ]; then
  problem="no parameter set at $params (signoff run signoff/wetgap.toml writes it; or name one)"
elif ! check=$(/usr/bin/python3 model/records.py params "$params" --vdd "$vdd" 2>&1); then
  problem=$(tail -n 1 <<< "$check")
fi
if [ -n "$problem" ]; then
  for record in $records; do failed "$record" "$problem"; done
  exit 2
fi

# ---- the bench, once a record ----
status=0
for record in $records; do
  start=$SECONDS
  {
    echo "corner = $corner"
    echo "vdd = $vdd"
    echo "temp_c = $temp"
    echo "params = $params"
    echo "params_sha256 = $(sha256sum < "$params" | cut -d' ' -f1)"
    echo "commit = $(git rev-parse HEAD 2>/dev/null || echo none)$(git diff --quiet HEAD -- $sources 2>/dev/null || echo ' (with uncommitted changes to the model, the logic or the record)')"
    echo "date = $(date -u +%Y-%m-%dT%H:%M:%SZ)"
  } > "$out/$record.run"
  if ! iverilog -g2012 -o "$out/$record.vvp" rtl/wetgap_ctrl.sv model/wetgap_model.sv model/wetgap_pair.sv \
      model/records_tb.sv > "$out/$record.log" 2>&1; then
    cat "$out/$record.log" >&2; failed "$record" "the bench did not compile (see $out/$record.log)"
    status=1; continue
  fi
  if ! vvp -n "$out/$record.vvp" $(cat "$params") +record="$record" +vdd="$vdd" \
      +temp_c="$temp" +out="$out/${record}_bench.csv" >> "$out/$record.log" 2>&1 \
      || grep -q -E '^(Error|FATAL|VVP ERROR)' "$out/$record.log"; then
    tail -n 5 "$out/$record.log" >&2; failed "$record" "the bench failed (see $out/$record.log)"
    status=1; continue
  fi
  case $record in
    trim)     extra=() ;;
    offsets)  extra=(--params "$params") ;;
    mismatch) extra=(--histogram "$out/mismatch_codes.csv") ;;
  esac
  if ! /usr/bin/python3 model/records.py "$record" "$out/${record}_bench.csv" \
      --table "$out/$record.csv" "${extra[@]}" > "$out/$record.figures" 2> "$out/$record.err"; then
    cat "$out/$record.err" >&2
    failed "$record" "its figures could not be made: $(tail -n 1 "$out/$record.err")"
    status=1; continue
  fi
  mv "$out/$record.figures" "$out/$record.txt"
  echo "wall_s = $((SECONDS - start))" >> "$out/$record.run"
  echo "---- $record at $corner ($params, $((SECONDS - start)) s)"
  cat "$out/$record.txt"
done
exit $status
