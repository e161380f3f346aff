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

# The crossings are the corners of crossings.toml that the specification leaves out. A failing command
# substitution would go unnoticed in a for list, so each list is read into an array and its status checked.
mapfile -t spec < <(python3 -m design.corners spec --names)
wait $! || { echo "crossings: cannot read the corners of the specification" >&2; exit 1; }
mapfile -t listed < <(python3 -m design.corners crossings --names)
wait $! || { echo "crossings: cannot read signoff/crossings.toml" >&2; exit 1; }
corners=()
for corner in "${listed[@]}"; do
  [[ " ${spec[*]} " == *" $corner "* ]] || corners+=("$corner")
done
if [ ${#spec[@]} -eq 0 ] || [ ${#corners[@]} -eq 0 ]; then
  echo "crossings: no corner to run" >&2
  exit 1
fi

for corner in "${corners[@]}"; do
  for bench in ota_loop ota_settle ota_bias comparator; do
    echo "$bench $corner"
  done
done | xargs -P "${JOBS:-3}" -L 1 bash -c 'run "$@"' _
