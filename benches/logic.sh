#!/bin/bash
set -euo pipefail
cd "$(dirname "$0")/.."

folder=${SIGNOFF_DIR:-build/rtl}
mkdir -p "$folder"
log=$folder/test_sequencer.log

# a count is printed only from a clean build and self-test, so that any failure fails the row
if ! make -s test-sequencer > "$log" 2>&1; then
  echo "logic: make test-sequencer failed, see $log" >&2
  exit 1
fi
if ! grep -Eq '^[0-9]+ passed, 0 failed$' "$log"; then
  echo "logic: the self-test has no clean summary, see $log" >&2
  exit 1
fi

count=$(sed -n 's/^unknown_cycles = \([0-9][0-9]*\)$/\1/p' "$log")
if [ -z "$count" ]; then
  echo "logic: the self-test printed no unknown_cycles line, see $log" >&2
  exit 1
fi
echo "unknown_outputs = $count"
