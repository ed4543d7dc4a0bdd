# ==============================================================================
# ngspice.sh -- shared ngspice set-up of the command benches
# ==============================================================================
# Sourced by benches/tran.sh and benches/model.sh after they set root (the
# project's root), run (the run folder) and bench (their name in messages).

# one thread a run, the kit's compiled models, includes from the project's root
write_spiceinit() {
  local osdi=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi
  cat > "$run/.spiceinit" <<EOI
set num_threads=1
set ng_nomodcheck
set norefvalue
osdi $osdi/mosvar.osdi
osdi $osdi/psp103.osdi
osdi $osdi/psp103_nqs.osdi
osdi $osdi/r3_cmc.osdi
setcs sourcepath = ( \$sourcepath '$root' )
EOI
}

deck() {  # deck TITLE FILE...: the title, header, leaf cells, then the files
  echo "$1"; shift
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  for file in "$@"; do cat "$root/$file"; done
  echo ".end"
}

run_deck() {  # run_deck NAME SECONDS: ngspice on NAME.sp, then its log checked
  local start=$SECONDS
  (cd "$run" && timeout "$2" ngspice -b "$1.sp" > "$1.log" 2>&1)
  local code=$?
  echo "${1}_wall_s = $((SECONDS - start))"
  if [ $code -ne 0 ]; then
    echo "$bench: $1.sp exited with $code (see $run/$1.log)" >&2
    tail -n 5 "$run/$1.log" >&2
    return 1
  fi
  if grep -n -i -E '^error|timestep too small|simulation\(s\) aborted' "$run/$1.log" >&2; then
    echo "$bench: $1.sp logged an error (see $run/$1.log)" >&2
    return 1
  fi
}
