#!/usr/bin/env bash
# Fixed-fault harness of the spine (the GuardbandWatch specification, section 11).
#
#   run_fault.sh FAULT SOURCE_DIR WORK_DIR CI_RUN_DIR
#
# FAULT is one of
#   control        the unpatched copy, run as the writer faults are run: every gate must pass
#   F1 F2 F6       writer faults: the patched copy re-aggregates the CI run's simulated samples,
#                  writes its Liberty and signs off against the CI run's independent results; the
#                  run must exit non-zero with FAIL rows of the gates named for the fault
#   control_tests  the unpatched copy's test_shared_draw and test_spread: the named tests must pass
#   F11 spread_x2  test faults: the named test of the patched copy must fail as a test
# The patch FAULT.patch beside this script is applied to a copy of the project's source tree
# (the files git tracks plus untracked files git does not ignore), never to the project itself.
# A patch that no longer applies, a copy that does not build, a missing or unparsed report, a
# missing CI run and a crashed test all fail this script.
#
# Environment: GBW_FAULT_JOBS (build parallelism, default 2); GBW_CI_RUN (a complete CI run
# folder to use instead of CI_RUN_DIR).
set -uo pipefail

if [[ $# -ne 4 ]]; then
  echo "usage: run_fault.sh FAULT SOURCE_DIR WORK_DIR CI_RUN_DIR" >&2
  exit 2
fi
fault=$1
src=$(cd "$2" && pwd) || exit 1
work=$3
ci_run=${GBW_CI_RUN:-$4}
jobs=${GBW_FAULT_JOBS:-2}
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
t_start=$SECONDS

die() {
  echo "FAULT HARNESS FAILURE [$fault]: $*" >&2
  echo "[$fault] FAILED after $((SECONDS - t_start)) s" >&2
  exit 1
}
say() { echo "[$fault] $*"; }

# What each fault is and what must catch it. Writer-fault requirements are GATE:TABLES, where
# TABLES is "sigma" (items on ocv_sigma_* tables) or "nldm" (items on the NLDM tables).
patch_file=""
case $fault in
  control) kind=writer; require="" ;;
  F1) kind=writer; require="L1:sigma L3:sigma" ;;
  F2) kind=writer; require="L1:sigma L3:sigma" ;;
  F6) kind=writer; require="L1:sigma L2:nldm L3:nldm L3:sigma" ;;
  control_tests) kind=tests; tests="test_shared_draw:SharedDraw.EveryGridPointCopyOfEveryGroupDeckHoldsTheSameDraw test_spread:Spread.BenchSpreadEqualsKitMismatch" ;;
  F11) kind=tests; tests="test_shared_draw:SharedDraw.EveryGridPointCopyOfEveryGroupDeckHoldsTheSameDraw" ;;
  spread_x2) kind=tests; tests="test_spread:Spread.BenchSpreadEqualsKitMismatch" ;;
  *) die "unknown fault '$fault' (control, F1, F2, F6, control_tests, F11, spread_x2)" ;;
esac
case $fault in control | control_tests) ;; *) patch_file=$here/$fault.patch ;; esac
[[ -z $patch_file || -f $patch_file ]] || die "no patch file $patch_file"

for tool in git rsync patch cmake flock md5sum awk; do
  command -v "$tool" >/dev/null || die "the tool '$tool' is not installed"
done
mkdir -p "$work" || die "cannot make the work folder $work"
work=$(cd "$work" && pwd)
tree=$work/tree/src
build=$work/tree/build
out=$work/$fault
case "$tree/" in "$src"/) die "the copy would be the project itself" ;; esac

# One copy of the project serves every fault, one fault at a time (the build is shared and only
# what a patch changes is rebuilt); the lock keeps two faults out of it at once.
exec 9>"$work/tree.lock"
flock 9 || die "cannot lock $work/tree.lock"
rm -rf "$out" && mkdir -p "$out" || die "cannot make $out"

# --- the copy --------------------------------------------------------------------------------
# Files are compared by content: a file whose content differs from the project's (for example one
# a previous fault patched) is rewritten, so its new time makes the build recompile it.
git -C "$src" rev-parse --is-inside-work-tree >/dev/null 2>&1 || die "$src is not a git checkout: the copy is made of the files git lists"
(cd "$src" && git ls-files -co --exclude-standard) | sort -u |
  while IFS= read -r f; do if [[ -f "$src/$f" || -L "$src/$f" ]]; then printf '%s\n' "$f"; fi; done >"$out/manifest" ||
  die "cannot list the project's files"
[[ -s $out/manifest ]] || die "git lists no files in $src"
mkdir -p "$tree" || die "cannot make $tree"
rsync -rlpc --files-from="$out/manifest" "$src"/ "$tree"/ || die "copying the project to $tree failed"
(cd "$tree" && find . \( -type f -o -type l \) -printf '%P\n' | sort) | comm -23 - "$out/manifest" |
  while IFS= read -r f; do rm -f "$tree/$f"; done
say "copy: $(wc -l <"$out/manifest") files of $src in $tree"

if [[ -n $patch_file ]]; then
  say "patch: $patch_file"
  patch -p1 --dry-run --forward --fuzz=0 -d "$tree" -i "$patch_file" </dev/null >"$out/patch.log" 2>&1 ||
    { cat "$out/patch.log" >&2; die "$fault.patch no longer applies to the project: update the patch"; }
  patch -p1 --forward --fuzz=0 --no-backup-if-mismatch -d "$tree" -i "$patch_file" </dev/null >>"$out/patch.log" 2>&1 ||
    { cat "$out/patch.log" >&2; die "applying $fault.patch failed"; }
  sed 's/^/  /' "$out/patch.log"
fi

# --- the build -------------------------------------------------------------------------------
if [[ $kind == writer ]]; then targets="gbw gbw-independent"; else
  targets=""
  for t in $tests; do targets="$targets ${t%%:*}"; done
fi
t0=$SECONDS
cmake -S "$tree" -B "$build" >"$out/configure.log" 2>&1 ||
  { tail -20 "$out/configure.log" >&2; die "the copy does not configure (see $out/configure.log)"; }
# shellcheck disable=SC2086
cmake --build "$build" --target $targets -j "$jobs" >"$out/build.log" 2>&1 ||
  { tail -30 "$out/build.log" >&2; die "the copy does not build$([[ -n $patch_file ]] && echo ": $fault.patch breaks the build, update it") (see $out/build.log)"; }
say "build:$targets with -j $jobs in $((SECONDS - t0)) s"

# --- writer faults: re-aggregate the CI run's samples and sign off ------------------------------
report_rows() {  # report -> rows "gate<TAB>PASS|FAIL<TAB>item<TAB>measured<TAB>limit"; fails on a bad line
  awk -F'\t' '
    /^#/ || /^$/ { next }
    NF != 5 || ($2 != "PASS" && $2 != "FAIL") || $1 == "" || $3 == "" { bad = NR; exit 1 }
    { print }
    END { if (bad) { print "unparsed report line " bad > "/dev/stderr"; exit 1 } }' "$1"
}

if [[ $kind == writer ]]; then
  [[ -d $ci_run ]] || die "no CI run folder $ci_run (the fixture ci_run makes it; GBW_CI_RUN names another)"
  ci_run=$(cd "$ci_run" && pwd)
  indep=$ci_run/signoff/independent/independent.tsv
  for f in samples.tsv job.tsv deck.sp; do [[ -f $ci_run/$f ]] || die "the CI run folder $ci_run has no $f"; done
  [[ -s $indep ]] || die "the CI run folder has no independent results $indep (its sign-off has not run)"
  samples=$(awk '!/^#/ && $1 != "sample" && NF' "$ci_run/samples.tsv" | wc -l)
  [[ -f $ci_run/tasks.tsv && -f $ci_run/groups.tsv ]] || die "the CI run folder has no tasks.tsv or groups.tsv"
  # The CI run's own split of samples among its worker tasks (tasks.tsv: job, folder relative to the
  # run folder, offset, stride, label); a resumed run reuses it. Every task must be complete.
  tasks=0
  while IFS=$'\t' read -r job dir off stride label; do
    [[ $job == \#* || $job == job ]] && continue
    r=$ci_run/$dir/results.tsv
    [[ -f $r ]] || die "the CI run folder has no $r"
    mine=$(( (samples - off + stride - 1) / stride ))
    have=$(cut -f1 "$r" | sort -u | wc -l)
    [[ $have -ge $mine ]] || die "the CI run is incomplete: $r holds $have of task $label's $mine samples"
    tasks=$((tasks + 1))
  done <"$ci_run/tasks.tsv"
  [[ $samples -ge 2 && $tasks -ge 1 ]] || die "the CI run folder holds $samples samples and $tasks worker tasks"
  workers=2
  run=$out/run
  # The CI run folder without its sign-off, its written Liberty and its report: this run writes its own.
  rsync -a --exclude=/signoff/ --exclude='/*.lib' --exclude=/report.tsv "$ci_run"/ "$run"/ || die "copying $ci_run failed"
  (cd "$run" && md5sum group_*/worker_*/results.tsv) >"$out/results.md5" || die "cannot checksum the copied results"
  cmd=("$build/bin/gbw" run --samples "$samples" --workers "$workers" --run-dir "$run"
       --independent "$indep" --report "$run/report.tsv")
  say "run: ${cmd[*]}"
  say "     ($samples samples in $tasks worker tasks copied from $ci_run; the run reuses its plan and its task split, so no sample is simulated again)"
  t0=$SECONDS
  "${cmd[@]}" >"$out/gbw.log" 2>&1
  status=$?
  say "gbw exit status $status after $((SECONDS - t0)) s (log $out/gbw.log)"
  (cd "$run" && md5sum --quiet -c "$out/results.md5") >/dev/null 2>&1 ||
    die "the run changed the copied worker results: it simulated again instead of re-aggregating the CI run's samples"
  if grep -q 'deck runs done' "$out/gbw.log"; then die "the run started workers: the CI run's samples were not reused"; fi
  grep -q 'group decks read back' "$out/gbw.log" || die "the run did not read the CI run's plan back"
  [[ -f $run/report.tsv ]] || { tail -20 "$out/gbw.log" >&2; die "the run wrote no report $run/report.tsv"; }
  report_rows "$run/report.tsv" >"$out/rows.tsv" || die "the report $run/report.tsv holds an unparsed line"
  [[ -s $out/rows.tsv ]] || die "the report $run/report.tsv holds no verdict"
  awk -F'\t' '{ n[$1 "\t" $2]++ } END { for (k in n) print "  " k "\t" n[k] }' "$out/rows.tsv" | sort |
    { echo "[$fault] report $run/report.tsv: gate, verdict, rows"; cat; }
  for g in L1 L2 L3; do
    awk -F'\t' -v g=$g '$1 == g && $4 !~ /^could not run/ { f = 1 } END { exit !f }' "$out/rows.tsv" ||
      die "the report has no measured $g row: the independent comparison did not run"
  done

  if [[ $fault == control ]]; then
    fails=$(awk -F'\t' '$2 == "FAIL"' "$out/rows.tsv" | wc -l)
    if [[ $status -ne 0 || $fails -ne 0 ]]; then
      awk -F'\t' '$2 == "FAIL" { print "  " $0 }' "$out/rows.tsv" | head -20 >&2
      die "the unpatched copy fails ($fails FAIL rows, exit status $status): a fault caught here would prove nothing"
    fi
    say "PASS: the unpatched copy, run as the faults are run, passes all $(wc -l <"$out/rows.tsv") verdicts with exit status 0"
    say "took $((SECONDS - t_start)) s"
    exit 0
  fi

  [[ $status -ne 0 ]] || die "NOT CAUGHT: gbw exited 0 with $fault planted"
  missing=""
  for req in $require; do
    g=${req%%:*} tables=${req#*:}
    sel='$1 == g && $2 == "FAIL" && $4 !~ /^could not run/ && (t == "sigma" ? $3 ~ / ocv_sigma_/ : $3 !~ / ocv_sigma_/)'
    n=$(awk -F'\t' -v g="$g" -v t="$tables" "$sel" "$out/rows.tsv" | wc -l)
    all=$(awk -F'\t' -v g="$g" -v t="$tables" '$1 == g && (t == "sigma" ? $3 ~ / ocv_sigma_/ : $3 !~ / ocv_sigma_/)' "$out/rows.tsv" | wc -l)
    say "caught by $g on $tables tables: $n of $all measured rows FAIL; for example (with the CI run's verdict on the same item):"
    awk -F'\t' -v g="$g" -v t="$tables" "$sel" "$out/rows.tsv" | head -3 |
      while IFS=$'\t' read -r gg vv item meas lim; do
        echo "    $gg FAIL $item: measured $meas, limit $lim"
        [[ -f $ci_run/report.tsv ]] &&
          awk -F'\t' -v g="$gg" -v i="$item" '$1 == g && $3 == i { print "      CI run: " $2 ", measured " $4 }' "$ci_run/report.tsv"
      done
    [[ $n -gt 0 ]] || missing="$missing $req"
  done
  [[ -z $missing ]] || die "NOT CAUGHT by:$missing (exit status $status)"
  say "CAUGHT: exit status $status, and every gate named for $fault ($require) has measured FAIL rows"
  say "took $((SECONDS - t_start)) s"
  exit 0
fi

# --- test faults: the named test must fail as a test --------------------------------------------
caught=1
for t in $tests; do
  exe=${t%%:*} name=${t#*:}
  xml=$out/$exe.xml
  bin=$build/bin/$exe
  [[ -x $bin ]] || die "no test program $bin after the build"
  t0=$SECONDS
  say "run: $bin --gtest_filter=$name --gtest_output=xml:$xml"
  mkdir -p "$out/tmp"  # the test's own folders (GoogleTest's TempDir) stay under the build tree
  (cd "$out" && TEST_TMPDIR=$out/tmp/ "$bin" --gtest_filter="$name" --gtest_output="xml:$xml") >"$out/$exe.log" 2>&1
  status=$?
  say "$exe exit status $status after $((SECONDS - t0)) s (log $out/$exe.log)"
  [[ -s $xml ]] || { tail -20 "$out/$exe.log" >&2; die "$exe wrote no result file: it crashed or did not run (exit status $status)"; }
  suite=${name%%.*} case_=${name#*.}
  # The named test must have run to completion; count its failure messages.
  verdict=$(awk -v s="$suite" -v c="$case_" '
    /<testcase / && index($0, " name=\"" c "\"") && index($0, " classname=\"" s "\"") {
      found = 1
      if ($0 !~ / status="run"/) notrun = 1
      inside = ($0 !~ /\/>[[:space:]]*$/)
      next
    }
    inside && /<failure/ { fails++ }
    inside && /<\/testcase>/ { inside = 0 }
    END { if (!found) print "absent"; else if (notrun) print "notrun"; else print (fails ? "failed (" fails " failure messages)" : "passed") }' "$xml")
  say "$name: $verdict"
  case $verdict in
    absent) die "$exe has no test $name (renamed or removed?)" ;;
    notrun) die "$name did not run" ;;
  esac
  if [[ $fault == control_tests ]]; then
    if [[ $verdict != passed || $status -ne 0 ]]; then
      grep -E 'Failure|error|Expected|Which is|actual' "$out/$exe.log" | head -12 | sed 's/^/    /' >&2
      die "$name fails on the unpatched copy: a fault caught by it would prove nothing"
    fi
  else
    if [[ $verdict == passed || $status -eq 0 ]]; then
      caught=0
      say "NOT CAUGHT: $name passes with $fault planted"
    else
      say "CAUGHT: $name fails with $fault planted; its failure messages:"
      awk '/Failure|rror/ { p = 6 } p-- > 0' "$out/$exe.log" | head -24 | sed 's/^/    /'
    fi
  fi
done
[[ $caught -eq 1 ]] || die "NOT CAUGHT"
[[ $fault == control_tests ]] && say "PASS: the unpatched copy passes$(for t in $tests; do printf ' %s' "${t#*:}"; done)"
say "took $((SECONDS - t_start)) s"
exit 0
