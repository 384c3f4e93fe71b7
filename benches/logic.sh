#!/bin/bash
set -euo pipefail
cd "$(dirname "$0")/.."

folder=${SIGNOFF_DIR:-build/rtl}
mkdir -p "$folder"
status=0

# each count is printed only from a clean build and run of its own bench, so that any failure fails its row
self_test() {
  local log=$folder/test_sequencer.log
  if ! timeout 600 make -s test-sequencer > "$log" 2>&1; then
    echo "logic: make test-sequencer failed, see $log" >&2
    return 1
  fi
  if ! grep -Eq '^[0-9]+ passed, 0 failed$' "$log"; then
    echo "logic: the self-test has no clean summary, see $log" >&2
    return 1
  fi
  local count
  count=$(sed -n 's/^unknown_cycles = \([0-9][0-9]*\)$/\1/p' "$log")
  if [ -z "$count" ]; then
    echo "logic: the self-test printed no unknown_cycles line, see $log" >&2
    return 1
  fi
  echo "unknown_outputs = $count"
}

# the bench around the model ends with failed checks counted, not with an error
model_bench() {
  local log=$folder/sequencer_model_tb.log
  if ! make -s build/rtl/sequencer_model_tb.vvp > "$log" 2>&1; then
    echo "logic: the sequencer bench around the model did not build, see $log" >&2
    return 1
  fi
  if ! timeout 600 vvp -n build/rtl/sequencer_model_tb.vvp >> "$log" 2>&1; then
    echo "logic: the sequencer bench around the model crashed or timed out, see $log" >&2
    return 1
  fi
  local count
  count=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log")
  if [ -z "$count" ] || [ "$(printf '%s\n' "$count" | wc -l)" -ne 1 ]; then
    echo "logic: the sequencer bench around the model printed no single failures line, see $log" >&2
    return 1
  fi
  echo "failures = $count"
}

self_test || status=1
model_bench || status=1
exit $status
