#!/usr/bin/env bash
# Runs one layout script in KLayout: layout/run.sh SCRIPT LOG
# The kit's PCell library writes each preprocessed module to a fixed name in the temporary directory
# and deletes it after loading, so two KLayout runs at once can break each other's library (two fault
# builds of the sign-off did), and KLayout still exits 0. Each run gets a temporary directory of its
# own, and an error or traceback in the log fails the run.
set -uo pipefail
script=$1
log=$2
mkdir -p "$(dirname "$log")"
tmp=$(mktemp -d) || exit 1
echo "klayout -zz -r $script"
TMPDIR=$tmp klayout -zz -r "$script" >"$log" 2>&1
rc=$?
rm -rf "$tmp"
cat "$log"
if [ "$rc" -ne 0 ] || grep -q -i -E 'error|traceback' "$log"; then
  echo "layout: klayout failed on $script (exit $rc); see $log" >&2
  exit 1
fi
