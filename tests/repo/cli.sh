#!/usr/bin/env bash
# The command line of gbw (issue 6, item 11): each bad value is refused with a non-zero exit
# status and a message naming the option; each subcommand has its own --help listing its
# options; no subcommand means `run`. Nothing is simulated: every case stops at the parser.
set -uo pipefail
gbw=$1
fails=0
out=$(mktemp -d)
trap 'rm -rf "$out"' EXIT

# refused ARGS... -- NEEDLE: gbw ARGS must exit non-zero with NEEDLE in its message.
refused() {
  local args=() needle
  while [ "$1" != -- ]; do args+=("$1"); shift; done
  needle=$2
  "$gbw" "${args[@]}" >"$out/o" 2>"$out/e"
  local rc=$?
  if [ $rc = 0 ]; then
    echo "FAIL gbw ${args[*]}: exit status 0"; fails=$((fails + 1))
  elif ! grep -qF -- "$needle" "$out/e"; then
    echo "FAIL gbw ${args[*]}: the message does not name '$needle':"; cat "$out/e"; fails=$((fails + 1))
  else
    echo "ok   gbw ${args[*]} -> $rc: $(head -1 "$out/e")"
  fi
}

refused run --samples -5 -- "--samples"
refused run --samples abc -- "--samples: 'abc' is not a whole number"
refused run --samples -5 -- "--samples: -5 is below the least value 2"
refused characterize --samples 1 -- "--samples"
refused characterize --samples 99999999999999999999 -- "--samples"
refused --samples -5 -- "--samples"
refused run --workers 0 -- "--workers"
refused run --workers x -- "--workers"
refused run --seed abc -- "--seed"
refused run --max-groups 0 -- "--max-groups"
refused run --corner xx -- "--corner"
refused run --library zz -- "--library"
refused run --no-such-option -- "--no-such-option"
refused run --samples -- "--samples"
refused check --run-dir . -- "--lib"
refused converge --sample -1 -- "--sample"
refused converge --workers 0 -- "--workers"
refused bench --repeats 2 -- "--repeats"
refused worker --job /nonexistent_gbw_job --dir d -- "--job"
refused worker --job "$0" --dir d --offset 3 --stride 2 -- "--offset"
refused worker --job "$0" --dir d --stride 0 -- "--stride"
refused nosuchcommand -- "nosuchcommand"

# Each subcommand's own --help lists its options and exits 0.
helps() {
  local sub=$1; shift
  if ! "$gbw" "$sub" --help >"$out/h" 2>&1; then echo "FAIL gbw $sub --help: non-zero exit"; fails=$((fails + 1)); return; fi
  for o in "$@"; do
    if ! grep -qF -- "$o" "$out/h"; then echo "FAIL gbw $sub --help does not list $o"; fails=$((fails + 1)); fi
  done
  echo "ok   gbw $sub --help lists $*"
}
helps run --samples --seed --workers --run-dir --out --report --library --cell --corner --related --output --max-groups --independent
helps characterize --samples --seed --workers --run-dir --out
helps check --lib --run-dir --report --independent
helps converge --run-dir --sample --workers --tsv
helps bench --run-dir --repeats --sample --workers --tsv
helps worker --job --dir --offset --stride --serve
if ! "$gbw" --help >"$out/h" 2>&1; then echo "FAIL gbw --help"; fails=$((fails + 1)); fi
for s in run characterize check converge bench worker; do
  grep -q "^  $s " "$out/h" || { echo "FAIL gbw --help does not list the subcommand $s"; fails=$((fails + 1)); }
done

if [ $fails -gt 0 ]; then echo "$fails failed"; exit 1; fi
echo "all passed"
