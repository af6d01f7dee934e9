# Sourced by the Liberty tests ($root set): a judging script with a deliberate test bug, so that
# a test can show its cases catch the bug.
# patched_copy DIR/FILE SED FARM: prints the path of a copy of DIR/FILE (e.g. verify/check.sh)
# with the sed script SED applied, inside FARM: links to every file of this tree but that one,
# so the copy finds its config, helpers, tools and build/ where the original does. Returns 1
# when the patch changes nothing (the bug it plants is not there to be caught).
patched_copy() {
  local rel="$1" sedf="$2" farm="$3" dir="${1%%/*}" e
  rm -rf "$farm"; mkdir -p "$farm/$dir"
  for e in "$root"/* "$root/.venv"; do [ "$(basename "$e")" = "$dir" ] || ln -s "$e" "$farm/"; done
  # (not the folder's __pycache__: linked, every copy of a Python file would share its compiled
  # code there, and a copy of the same size made in the same second would run another's)
  for e in "$root/$dir"/*; do [ "$(basename "$e")" = __pycache__ ] || ln -s "$e" "$farm/$dir/"; done
  rm "$farm/$rel"; sed -f "$sedf" "$root/$rel" > "$farm/$rel"
  cmp -s "$root/$rel" "$farm/$rel" && { echo "patched_copy: $sedf changes nothing in $rel" >&2; return 1; }
  echo "$farm/$rel"
}
