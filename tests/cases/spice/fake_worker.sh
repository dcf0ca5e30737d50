#!/bin/sh
# A stand-in for `gbw worker` in the pool tests, started as
#   fake_worker.sh worker --job J --dir D --offset K --stride W
# The job file J holds two words: a mode and the sample count.
#   once    : the first worker of the run to start exits with the controlled-exit code (3), once
#             in the whole run (an atomic mkdir marks it); every worker then writes one result
#             row per edge for each of its samples (grid 1 x 1) and exits 0.
#   fail    : exits with the failed code (2) after writing an error naming a sample.
#   always3 : always exits with the controlled-exit code.
#   twoloads: as once without the controlled exit, but its timing record says its session loaded
#             a deck twice (the count the characterization refuses).
#   ok      : writes one result row per edge for each of its samples (grid 1 x 1) and a timing
#             record, taking half a second; a worker that starts while another `ok` worker of
#             the run is running (a lock folder next to the worker folders) appends its offset
#             and folder to ../overlap, so a test can tell how many ran at a time.
#   barrierN: appends its folder to ../arrived, then waits until N workers of the run have
#             arrived (so N tasks must run at a time), then works as ok. The wait is bounded by a
#             count of polls (100000); a worker that gives up exits with the failed code (2).
job=""; dir=""; off=0; stride=1
while [ $# -gt 0 ]; do
  case "$1" in
    --job) job=$2; shift ;;
    --dir) dir=$2; shift ;;
    --offset) off=$2; shift ;;
    --stride) stride=$2; shift ;;
  esac
  shift
done
read mode n < "$job"
case "$mode" in
  once)
    if mkdir "$dir/../controlled_once" 2>/dev/null; then
      echo "error: ngspice requested a controlled exit (fake worker $off)" >&2
      exit 3
    fi
    k=$off
    while [ "$k" -lt "$n" ]; do
      printf '%s\ta0r0_0\trise\t0.1%s\t0.05\t-\n%s\ta0f0_0\tfall\t0.2%s\t0.06\t-\n' "$k" "$k" "$k" "$k" >> "$dir/results.tsv"
      k=$((k + stride))
    done
    printf 'deck_load\t0.5\tloads\t1\n' >> "$dir/timing.tsv"
    exit 0 ;;
  ok)
    if mkdir "$dir/../ok_running" 2>/dev/null; then mine=1; else mine=0; echo "$off $dir" >> "$dir/../overlap"; fi
    sleep 0.5
    k=$off
    while [ "$k" -lt "$n" ]; do
      printf '%s\ta0r0_0\trise\t0.1%s\t0.05\t-\n%s\ta0f0_0\tfall\t0.2%s\t0.06\t-\n' "$k" "$k" "$k" "$k" >> "$dir/results.tsv"
      k=$((k + stride))
    done
    printf 'deck_load\t0.5\tloads\t1\n' >> "$dir/timing.tsv"
    if [ "$mine" = 1 ]; then rmdir "$dir/../ok_running"; fi
    exit 0 ;;
  barrier*)
    want=${mode#barrier}
    echo "$dir" >> "$dir/../arrived"
    polls=0
    while [ "$(wc -l < "$dir/../arrived")" -lt "$want" ]; do
      polls=$((polls + 1))
      if [ "$polls" -gt 100000 ]; then
        echo "error: fake worker $off: only $(wc -l < "$dir/../arrived") of $want workers arrived after $polls polls" >&2
        exit 2
      fi
      sleep 0.01
    done
    k=$off
    while [ "$k" -lt "$n" ]; do
      printf '%s\ta0r0_0\trise\t0.1%s\t0.05\t-\n%s\ta0f0_0\tfall\t0.2%s\t0.06\t-\n' "$k" "$k" "$k" "$k" >> "$dir/results.tsv"
      k=$((k + stride))
    done
    printf 'deck_load\t0.5\tloads\t1\n' >> "$dir/timing.tsv"
    exit 0 ;;
  twoloads)
    k=$off
    while [ "$k" -lt "$n" ]; do
      printf '%s\ta0r0_0\trise\t0.1%s\t0.05\t-\n%s\ta0f0_0\tfall\t0.2%s\t0.06\t-\n' "$k" "$k" "$k" "$k" >> "$dir/results.tsv"
      k=$((k + stride))
    done
    printf 'deck_load\t0.5\tloads\t2\n' >> "$dir/timing.tsv"
    exit 0 ;;
  fail)
    echo "error: sample $off, grid point (0, 0): transient failed: fake worker" >&2
    exit 2 ;;
  always3)
    echo "error: ngspice requested a controlled exit (fake worker $off, always)" >&2
    exit 3 ;;
esac
echo "fake_worker.sh: unknown mode '$mode'" >&2
exit 2
