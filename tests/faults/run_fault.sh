#!/usr/bin/env bash
# Fixed-fault harness of the spine (the GuardbandWatch specification, section 11).
#
#   run_fault.sh FAULT SOURCE_DIR WORK_DIR CI_RUN_DIR
#
# FAULT is one of
#   control        the unpatched copy, run as the writer faults are run: every gate must pass
#   F1 F2 F2_mean F6 F8_or4 F12 template_swap sigma_x2 pincap_ff pincap_swap
#                  writer faults: the patched copy re-aggregates the CI run's simulated samples,
#                  writes its Liberty and signs off against the CI run's independent results; the
#                  run must exit non-zero and every value named for the fault must FAIL as a
#                  measured value (gate, table, point) while the CI run passed the same item
#   F13            a simulation fault: the patched copy characterizes the CI run's sample set from
#                  scratch (same seed and count) and signs off against the CI run's independent
#                  results, which the patch cannot touch (it may not change the independent check's
#                  source); the named values must FAIL as above
#   control_check  the unpatched copy's checks of the check faults (below) must pass; their
#                  reports are the control the check faults compare with
#   F8 F10         check faults: the patched copy runs a check of its own that needs no CI run
#                  (F8: the committed sample file of hd nor4_2 A>Y, a negative-unate arc, run
#                  through the writer, `gbw sample-check`; F10: the worst-vector check on nominal
#                  runs of hd mux2_1 and a211oi_1, `gbw vectors --check`); every value named for
#                  the fault must FAIL as a measured value while control_check passed the same item
#   control_tests  the unpatched copy's named tests (those the test faults use) must pass
#   F11 spread_x2 cdl_sa
#                  test faults: the named test of the patched copy must fail as a test
# A fault run that ends in an error instead of a value (a "could not run" verdict, a crash, a
# simulator error) is a failure of this harness, never a catch.
# The patch FAULT.patch beside this script is applied to a copy of the project's source tree
# (the files git tracks plus untracked files git does not ignore), never to the project itself.
# A patch that no longer applies, a copy that does not build, a missing or unparsed report, a
# missing CI run and a crashed test all fail this script.
#
# Environment: GBW_FAULT_JOBS (build parallelism, default 2); GBW_FAULT_WORKERS (workers of a
# simulation fault, default the cores); GBW_CI_RUN (a complete CI run folder to use instead
# of CI_RUN_DIR).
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

# What each fault is and what must catch it. A writer or simulation fault names the values that
# must miss, one "GATE|ITEM" per entry: a FAIL row of gate GATE whose item ends with " ITEM" (the
# table and the point for L1-L3, the attribute for L9 and F8sense; an empty ITEM is any item of the
# gate), measured (not "could not run"), on an item the CI run's own report passed; where the
# item names the faulty value itself (L9's timing group key holds the written sense), a third
# field "GATE|ITEM|CI_ITEM" names the whole item the CI run must have passed instead.
patch_file=""
require=()
show=""  # a gate whose verdicts the harness prints beside the catch (reported, not required)
# Workers of a simulation fault: the machine's cores (it runs after the CI run, when the other
# long tests are done), or GBW_FAULT_WORKERS.
sim_workers=${GBW_FAULT_WORKERS:-$(nproc)}
case $fault in
  control) kind=writer ;;
  F1) kind=writer; require=("L1|A>X tt ocv_sigma_cell_rise o1" "L1|D>X tt ocv_sigma_fall_transition o3" "L3|B>X tt ocv_sigma_cell_fall g3_3" "L3|C>X tt ocv_sigma_rise_transition g6_6") ;;
  F2) kind=writer; require=("L1|A>X tt ocv_sigma_cell_rise o3" "L3|A>X tt ocv_sigma_cell_fall g6_6") ;;
  F2_mean) kind=writer; require=("L2|A>X tt cell_rise o1" "L2|A>X tt fall_transition o3" "L3|A>X tt cell_fall g3_3" "L3|A>X tt rise_transition g6_6") ;;
  F6) kind=writer; require=("L1|A>X tt ocv_sigma_cell_rise o1" "L2|A>X tt cell_rise o1" "L3|A>X tt cell_fall g3_3" "L3|A>X tt ocv_sigma_cell_fall g3_3") ;;
  F8_or4) kind=writer; require=("L9|timing A>X combinational negative_unate|sky130_fd_sc_hd__or4_2 timing A>X combinational positive_unate timing_sense" "F8sense|A>X tt timing_sense") ;;
  control_check) kind=check; checks="F8 F10" ;;
  F8) kind=check; checks="F8"; require=("L9|timing A>Y combinational positive_unate|sky130_fd_sc_hd__nor4_2 timing A>Y combinational negative_unate timing_sense" "F8sense|A>Y tt timing_sense") ;;
  F10) kind=check; checks="F10"; require=("WV|sky130_fd_sc_hd__mux2_1 A0>X tt cell_rise vector" "WV|sky130_fd_sc_hd__mux2_1 A0>X tt cell_fall vector" "WV|sky130_fd_sc_hd__a211oi_1 B1>Y tt cell_rise vector" "WV|sky130_fd_sc_hd__a211oi_1 C1>Y tt cell_fall vector") ;;
  F12) kind=writer; require=("L9|time_unit" "L2|A>X tt cell_rise o1" "L3|A>X tt cell_fall g3_3") ;;
  template_swap) kind=writer; require=("L9|lu_table_template del_1_7_7" "L2|A>X tt cell_rise o2" "L3|A>X tt cell_rise g0_6") ;;
  sigma_x2) kind=writer; require=("L1|A>X tt ocv_sigma_cell_rise o2" "L3|A>X tt ocv_sigma_cell_fall g3_3"); show="L12" ;;
  pincap_ff) kind=writer; require=("L11|pin A capacitance" "L11|pin D rise_capacitance") ;;
  pincap_swap) kind=writer; require=("L11|pin A rise_capacitance" "L11|pin A fall_capacitance") ;;
  F13) kind=sim; require=("L3|A>X tt cell_rise g3_3" "L10|") ;;
  control_tests) kind=tests; tests="test_shared_draw:SharedDraw.EveryGridPointCopyOfEveryGroupDeckHoldsTheSameDraw test_spread:Spread.BenchSpreadEqualsKitMismatch independent_converter_tests:ConverterCompare.EveryCellOfSection2BothLibraries" ;;
  F11) kind=tests; tests="test_shared_draw:SharedDraw.EveryGridPointCopyOfEveryGroupDeckHoldsTheSameDraw" ;;
  spread_x2) kind=tests; tests="test_spread:Spread.BenchSpreadEqualsKitMismatch" ;;
  cdl_sa) kind=tests; tests="independent_converter_tests:ConverterCompare.EveryCellOfSection2BothLibraries" ;;
  *) die "unknown fault '$fault' (control, F1, F2, F2_mean, F6, F8_or4, F12, template_swap, sigma_x2, pincap_ff, pincap_swap, F13, control_check, F8, F10, control_tests, F11, spread_x2, cdl_sa)" ;;
esac
case $fault in control | control_tests | control_check) ;; *) patch_file=$here/$fault.patch ;; esac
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
if [[ $kind == writer || $kind == sim || $kind == check ]]; then targets="gbw gbw-independent gbw-path"; else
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

# --- check faults: a check of the patched copy's own, compared with control_check's ------------
if [[ $kind == check ]]; then
  cworkers=${GBW_FAULT_WORKERS:-2}
  : >"$out/rows.tsv"
  status=0
  for c in $checks; do
    d=$out/$c
    mkdir -p "$d"
    case $c in
      F8) cmds=("$build/bin/gbw sample-check --file $tree/tests/cases/f8/nor4_2_A_Y_samples.tsv --out-dir $d/out --report $d/report_0.tsv") ;;
      F10) cmds=()
           k=0
           for cell in mux2_1 a211oi_1; do
             cmds+=("$build/bin/gbw vectors --check --cell $cell --workers $cworkers --run-dir $d/$cell --report $d/report_$k.tsv")
             k=$((k + 1))
           done ;;
      *) die "unknown check $c" ;;
    esac
    k=0
    for cmd in "${cmds[@]}"; do
      say "run: $cmd"
      t0=$SECONDS
      $cmd >"$d/run_$k.log" 2>&1
      st=$?
      say "exit status $st after $((SECONDS - t0)) s (log $d/run_$k.log)"
      [[ $st -lt 128 ]] || die "the check ended on a signal (exit status $st): a crash is never a catch"
      [[ $st -eq 0 ]] || status=$st
      [[ -f $d/report_$k.tsv ]] || { tail -20 "$d/run_$k.log" >&2; die "the check wrote no report $d/report_$k.tsv"; }
      report_rows "$d/report_$k.tsv" >>"$out/rows.tsv" || die "the report $d/report_$k.tsv holds an unparsed line"
      k=$((k + 1))
    done
  done
  [[ -s $out/rows.tsv ]] || die "the checks wrote no verdict"
  awk -F'\t' '{ n[$1 "\t" $2]++ } END { for (k in n) print "  " k "\t" n[k] }' "$out/rows.tsv" | sort |
    { echo "[$fault] reports: gate, verdict, rows"; cat; }
  if [[ $fault == control_check ]]; then
    fails=$(awk -F'\t' '$2 == "FAIL"' "$out/rows.tsv" | wc -l)
    if [[ $status -ne 0 || $fails -ne 0 ]]; then
      awk -F'\t' '$2 == "FAIL" { print "  " $0 }' "$out/rows.tsv" | head -20 >&2
      die "the unpatched copy's checks fail ($fails FAIL rows, exit status $status): a fault caught here would prove nothing"
    fi
    say "PASS: the unpatched copy's checks pass all $(wc -l <"$out/rows.tsv") verdicts"
    say "took $((SECONDS - t_start)) s"
    exit 0
  fi
  control=$work/control_check/rows.tsv
  [[ -s $control ]] || die "no control_check result $control (faults.control_check runs first)"
  cp "$control" "$out/ci_rows.tsv"
  [[ $status -ne 0 ]] || die "NOT CAUGHT: the checks exited 0 with $fault planted"
fi

if [[ $kind == writer || $kind == sim ]]; then
  [[ -d $ci_run ]] || die "no CI run folder $ci_run (the fixture ci_run makes it; GBW_CI_RUN names another)"
  ci_run=$(cd "$ci_run" && pwd)
  # The CI run's independent results: per arc <arc folder>/independent.tsv under
  # signoff/independent, and beside that folder the pin capacitance (signoff/pincap) and the
  # direct path Monte Carlo (signoff/path/direct) that the sign-off reuses with --independent.
  indep=$ci_run/signoff/independent
  for f in A-X/independent.tsv A-X/points.tsv; do [[ -s $indep/$f ]] || die "the CI run folder has no independent results $indep/$f (its sign-off has not run)"; done
  for f in pincap/independent_pincap.tsv path/direct/path_direct.tsv; do
    [[ -s $ci_run/signoff/$f ]] || die "the CI run folder has no $ci_run/signoff/$f (its sign-off has not run)"
  done
  for f in samples.tsv run.tsv tasks.tsv groups.tsv; do [[ -f $ci_run/$f ]] || die "the CI run folder $ci_run has no $f"; done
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
  run=$out/run
  if [[ $kind == writer ]]; then
    workers=2
    # The CI run folder without its sign-off, its written Liberty and its report: this run writes its own.
    rsync -a --exclude=/signoff/ --exclude='/*.lib' --exclude=/report.tsv "$ci_run"/ "$run"/ || die "copying $ci_run failed"
    (cd "$run" && md5sum group_*/worker_*/results.tsv) >"$out/results.md5" || die "cannot checksum the copied results"
    cmd=("$build/bin/gbw" run --samples "$samples" --workers "$workers" --run-dir "$run"
         --independent "$indep" --report "$run/report.tsv")
    say "run: ${cmd[*]}"
    say "     ($samples samples in $tasks worker tasks copied from $ci_run; the run reuses its plan and its task split, so no sample is simulated again)"
  else
    # A simulation fault: the independent results of the CI run stand for those of the patched
    # copy only when the patch leaves the independent check's source alone.
    if grep -qE '^\+\+\+ b/src/signoff/(independent|path)/' "$patch_file"; then
      die "$fault.patch changes the independent check's or the direct path run's source: the CI run's results would not be the patched copy's"
    fi
    seed=$(sed -n 's/^# generator: .*, seed \([0-9][0-9]*\).*/\1/p' "$ci_run/samples.tsv" | head -1)
    [[ -n $seed ]] || die "cannot read the seed from $ci_run/samples.tsv"
    rm -rf "$run"
    # Only the arcs of the related pin the fault touches (A: MMN0's gate) are characterized again,
    # so the patched copy's plan is that of one arc.
    cmd=("$build/bin/gbw" run --samples "$samples" --seed "$seed" --workers "$sim_workers" --related A --run-dir "$run"
         --independent "$indep" --report "$run/report.tsv")
    say "run: ${cmd[*]}"
    say "     (the CI run's sample set, $samples samples of seed $seed, characterized again by the patched copy from scratch)"
  fi
  t0=$SECONDS
  "${cmd[@]}" >"$out/gbw.log" 2>&1
  status=$?
  say "gbw exit status $status after $((SECONDS - t0)) s (log $out/gbw.log)"
  [[ $status -lt 128 ]] || die "gbw ended on a signal (exit status $status): a crash is never a catch"
  if [[ $kind == writer ]]; then
    (cd "$run" && md5sum --quiet -c "$out/results.md5") >/dev/null 2>&1 ||
      die "the run changed the copied worker results: it simulated again instead of re-aggregating the CI run's samples"
    if grep -q 'deck runs done' "$out/gbw.log"; then die "the run started workers: the CI run's samples were not reused"; fi
    grep -q 'group decks read back' "$out/gbw.log" || die "the run did not read the CI run's plan back"
  else
    cmp -s "$run/samples.tsv" "$ci_run/samples.tsv" || die "the patched copy's sample set differs from the CI run's"
  fi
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
  [[ -f $ci_run/report.tsv ]] || die "the CI run folder has no report.tsv to hold the unpatched verdicts"
  report_rows "$ci_run/report.tsv" >"$out/ci_rows.tsv" || die "the CI run's report holds an unparsed line"
fi

if [[ $kind == writer || $kind == sim || $kind == check ]]; then
  control_name="CI run"
  [[ $kind == check ]] && control_name="unpatched copy (control_check)"
  # An error is never a catch: every verdict of the fault run must be a measured one.
  errors=$(awk -F'\t' '$4 ~ /^could not run/' "$out/rows.tsv" | wc -l)
  if [[ $errors -ne 0 ]]; then
    awk -F'\t' '$4 ~ /^could not run/ { print "    " $1 " " $2 " " $3 ": " $4 }' "$out/rows.tsv" | head -10 >&2
    die "the fault run holds $errors verdicts that could not run (an error, not a value): a harness failure, never a catch"
  fi
  [[ ${#require[@]} -gt 0 ]] || die "no value is named for $fault"
  missing=0
  for req in "${require[@]}"; do
    g=${req%%|*} want=${req#*|} ci_item=""
    if [[ $want == *"|"* ]]; then ci_item=${want#*|} want=${want%%|*}; fi
    sel='$1 == g && $2 == "FAIL" && (w == "" || $3 == w || substr($3, length($3) - length(w)) == " " w)'
    row=$(awk -F'\t' -v g="$g" -v w="$want" "$sel" "$out/rows.tsv" | head -1)
    if [[ -z $row ]]; then
      say "NOT CAUGHT: no FAIL row of $g on '${want:-any item}'"
      awk -F'\t' -v g="$g" -v w="$want" '$1 == g && (w == "" || $3 == w || substr($3, length($3) - length(w)) == " " w) { print "    " $1 " " $2 " " $3 ": measured " $4 ", limit " $5 }' "$out/rows.tsv" | head -3
      missing=1
      continue
    fi
    IFS=$'\t' read -r gg vv item meas lim <<<"$row"
    ci=$(awk -F'\t' -v g="$gg" -v i="${ci_item:-$item}" '$1 == g && $3 == i { print $2 "\t" $4; exit }' "$out/ci_rows.tsv")
    say "caught: $gg FAIL $item: measured $meas, limit $lim"
    if [[ ${ci%%$'\t'*} != PASS ]]; then
      say "NOT CAUGHT BY THE FAULT: the $control_name's own verdict on '${ci_item:-$item}' is '${ci:-absent}', not PASS"
      missing=1
      continue
    fi
    say "       the $control_name on ${ci_item:+the unfaulted item }'${ci_item:-the same item}': PASS, measured ${ci#*$'\t'}"
  done
  if [[ -n $show ]]; then
    say "reported beside the catch (not required): the $show verdicts of the fault run"
    awk -F'\t' -v g="$show" '$1 == g { print "    " $1 " " $2 " " $3 ": measured " $4 ", limit " $5 }' "$out/rows.tsv"
  fi
  [[ $missing -eq 0 ]] || die "NOT CAUGHT: a value named for $fault did not miss (exit status $status)"
  say "CAUGHT: exit status $status, every value named for $fault missed as a measured value, and the $control_name passed each"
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
  # A test that ends in an exception has not judged a value: never a catch.
  if grep -qE 'exception (with description .*)?thrown|Uncaught exception|unknown file: Failure' "$xml"; then
    grep -oE '(C\+\+ )?exception[^&]*' "$xml" | head -3 | sed 's/^/    /' >&2
    die "$name ended in an exception, not a failed expectation: a harness failure, never a catch"
  fi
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
