#!/usr/bin/env bash
# Plant one deliberate test bug in a copy of the project and run the bench that must catch it.
# usage: tests/faults/run_broken.sh PATCH BENCH [signoff sim options]
set -euo pipefail
patch_file=$(realpath "$1"); bench=$2; shift 2
root=$(cd "$(dirname "$0")/../.." && pwd)
copy=$(mktemp -d)
trap 'rm -rf "$copy"' EXIT
git -C "$root" archive HEAD | tar -x -C "$copy"
cd "$copy"
patch -p1 --quiet < "$patch_file"
make -s layout >/dev/null
signoff sim signoff/sram.toml "$bench" --corner tt "$@"
