#!/bin/bash
# Every run writes under build/, which git ignores, so any file that git does
# not know after a run is one that a run left in the tree.
set -u
tree=${1:-.}
listing=$(git -C "$tree" status --porcelain --untracked-files=all) || { echo "error: git cannot read the tree $tree" >&2; exit 2; }
stray=$(printf '%s\n' "$listing" | sed -n 's/^?? //p')
if [ -n "$stray" ]; then
  echo "files left outside build/:"
  printf '%s\n' "$stray"
  exit 1
fi
echo "stray_files = 0"
