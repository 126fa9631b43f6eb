#!/usr/bin/env bash
# clock_stops.sh -- how many runs of the clock bench ngspice stops ("timestep
# too small") under an option set: the design and the three clock faults,
# each a clone of HEAD with the bench's .options line replaced, on readout's
# schematic at every corner and temperature of the bench's rows.
#   study/clock_stops.sh OUT 'OPTIONS LINE' [JOBS]
#   study/clock_stops.sh --tally OUT
# One `signoff sim` a clone, JOBS cores each (default 2). Prints per clone
# the runs, the stopped ones and the mean time points and analysis seconds
# of those that ran to the end; --tally prints that of an earlier OUT.
set -euo pipefail
clones=(design rhigh_halved nonoverlap_shorted startup_removed)

# a clone without a run log (its build or signoff failed: its stops.log)
# is printed and makes the exit status 1
tally() {
    local missing=0
    for c in "${clones[@]}"; do
        local logs=("$1/$c"/build/stops/spec/clock/*/run.log)
        [ -e "${logs[0]}" ] || { echo "$c: no run"; missing=1; continue; }
        local stopped ran
        stopped=$( (grep -l 'Timestep too small' "${logs[@]}" || true) | wc -l)
        ran=$(grep -L 'Timestep too small' "${logs[@]}" || true)
        awk -v c="$c" -v n=${#logs[@]} -v s="$stopped" '
            /Transient timepoints/ { p += $4; k++ } /Total analysis time/ { a += $6; m++ }
            END { printf "%s runs=%d stopped=%d mean_points=%.0f mean_analysis_s=%.1f\n", c, n, s, k ? p / k : 0, m ? a / m : 0 }' \
            $ran /dev/null
    done
    return $missing
}

if [ "${1:-}" = --tally ]; then
    [ $# -eq 2 ] && [ -d "$2" ] || { echo "usage: $0 --tally OUT" >&2; exit 2; }
    tally "$2"
    exit $?
fi
[ $# -ge 2 ] || { echo "usage: $0 OUT 'OPTIONS LINE' [JOBS]" >&2; exit 2; }
out=$1; opts=$2; jobs=${3:-2}
case $opts in .options*) ;; *) echo "$0: not an .options line: $opts" >&2; exit 2;; esac
root=$(git rev-parse --show-toplevel)
[ ! -e "$out" ] || { echo "$0: $out exists" >&2; exit 2; }
mkdir -p "$out"
declare -A fault=([design]="" [rhigh_halved]=rhigh_halved [nonoverlap_shorted]=nonoverlap_shorted [startup_removed]=startup_removed)
for c in "${clones[@]}"; do
    git -c advice.detachedHead=false -c init.defaultBranch=main clone -q "$root" "$out/$c"
    (cd "$out/$c"
     [ -z "${fault[$c]}" ] || patch -s -p1 < "tests/faults/${fault[$c]}.patch"
     grep -q '^\.options method=gear' benches/clock.sp
     sed -i "s/^\.options method=gear.*/$opts/" benches/clock.sp
     make -s build/params.tcl $(sed -n 's/^CELLS *:= *//p' Makefile | tr ' ' '\n' | sed 's|.*|build/spice/&.spice|') build/spice/readout.spice >/dev/null
     signoff sim signoff/readout.toml clock --schematic -j "$jobs" --out build/stops > stops.log 2>&1 || true) &
done
wait
tally "$out"
