#!/usr/bin/env bash
# Runs one stage of `make test` and prints its wall and core minutes (the plan, section 8).
set -u
name=$1; shift
mkdir -p build
cores=$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
echo "=== $name"
start=$(date +%s)
"$@"; rc=$?
end=$(date +%s)
awk -v n="$name" -v s=$((end - start)) -v c="$cores" -v rc=$rc 'BEGIN {
  printf "=== %s: %.1f min wall, %.1f core-min on %d cores, exit %d\n", n, s / 60, s * c / 60, c, rc }' | tee -a build/stage-minutes.txt
exit $rc
