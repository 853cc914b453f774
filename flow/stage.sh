#!/usr/bin/env bash
# flow/stage.sh NAME CMD...: run CMD as one stage of `make test`, printing its wall time.
# The exit code is CMD's.
name=$1; shift
t0=$(date +%s)
echo "::: stage $name: start"
"$@"
rc=$?
if [ "$rc" -eq 0 ]; then
  echo "::: stage $name: done in $(( $(date +%s) - t0 )) s"
else
  echo "::: stage $name: FAILED (exit $rc) after $(( $(date +%s) - t0 )) s"
fi
exit "$rc"
