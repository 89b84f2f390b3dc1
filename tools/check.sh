#!/bin/bash
# make check: unit tests, the CI sample afresh at both corners, the sign-off
set -u
cd "$(dirname "$0")/.."
export OMP_NUM_THREADS=1

passed=0
failed=0
times=()

step() {
  local name=$1
  shift
  local start=$(date +%s)
  echo "=== $name: $*"
  if "$@"; then
    passed=$((passed + 1))
    status=ok
  else
    failed=$((failed + 1))
    status=FAILED
  fi
  local wall=$(( $(date +%s) - start ))
  times+=("$name: ${wall} s, $status")
  echo "=== $name: $status after ${wall} s"
}

# Unit tests count one by one; a listed miss is reported and counts as neither
start=$(date +%s)
rm -f build/tests.count
bin/ancor tests/all.tcl
times+=("unit tests: $(( $(date +%s) - start )) s")
if [ -r build/tests.count ]; then
  read -r unit_passed unit_failed unit_misses < build/tests.count
  passed=$((passed + unit_passed))
  failed=$((failed + unit_failed - unit_misses))
else
  echo "unit tests: no count"
  failed=$((failed + 1))
fi

# The sample is built afresh: no cache, no earlier libraries
rm -rf build/cache build/run build/lib
step "CI sample at both corners" make sample
step "sign-off" signoff run signoff/ancor.toml
step "no accuracy gate pending" bin/ancor tools/gates.tcl signoff/pending

echo "=== signoff/pending"
grep -v '^#' signoff/pending
echo "=== step times"
printf '%s\n' "${times[@]}"
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
