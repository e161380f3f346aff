#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
mkdir -p build/crossings

# One signoff sim run a folder, JOBS at a time. ota_bias reads a device by its schematic name.
run() {
  local bench=$1 corner=$2 log=build/crossings/$1-$2.log
  local netlist=()
  [ "$bench" = ota_bias ] && netlist=(--schematic)
  if ! signoff sim signoff/crossings.toml "$bench" --corner "$corner" "${netlist[@]}" \
      --out "build/crossings/$bench-$corner" > "$log" 2>&1; then
    cat "$log"
    return 1
  fi
  head -1 "$log"
}
export -f run

for corner in ss_cold ff_hot ss_lowrc ff_highrc sf fs; do
  for bench in ota_loop ota_settle ota_bias; do
    echo "$bench $corner"
  done
done | xargs -P "${JOBS:-3}" -L 1 bash -c 'run "$@"' _
