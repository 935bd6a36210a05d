#!/usr/bin/env bash
set -u
name=$1; shift
mkdir -p build
# nproc reports OMP_NUM_THREADS when it is set, and every ngspice run here sets it to 1.
cores=$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)

echo "=== $name"
start=$(date +%s)
"$@"; status=$?
end=$(date +%s)

awk -v name="$name" -v seconds=$((end - start)) -v cores="$cores" -v status=$status 'BEGIN {
  printf "=== %s: %.1f min wall, %.1f core-min on %d cores, exit %d\n", name, seconds / 60, seconds * cores / 60, cores, status }' | tee -a build/stage-minutes.txt
exit $status
