#!/usr/bin/env bash
# ngspice run cost study

set -euo pipefail

fail() {
    echo "run_cost: $*" >&2
    exit 1
}

say() {
    echo "run_cost: $*"
}

cd "$(dirname "$0")/../.."
root=$(pwd)
study=build/studies/run_cost
config=benches/studies/run_cost.toml
repeats=${RUN_COST_REPEATS:-10}
build_cores=${RUN_COST_BUILD_CORES:-5,6}
timing_core=${RUN_COST_CORE:-7}
rows=(50 200 400)
cases=(50:rc:sparse 200:rc:sparse 400:rc:sparse 400:c:sparse 50:rc:klu 200:rc:klu 400:rc:klu)
error_pattern='^\s*(Error|ERROR|Fatal|FATAL)\b|error:|aborted|failed!|Timestep too small|no such vector'

# Check tools
for tool in magic xschem ngspice signoff taskset stdbuf tclsh awk git; do
    command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done
gnu_time=$(type -P time) || fail "GNU time is not on PATH"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
[[ $repeats =~ ^[1-9][0-9]*$ ]] || fail "RUN_COST_REPEATS must be a whole number of at least 1"
taskset -c "$timing_core" true 2>/dev/null || fail "core $timing_core is not available"
taskset -c "$build_cores" true 2>/dev/null || fail "cores $build_cores are not available"
commit=$(git rev-parse --short HEAD)
mkdir -p "$study/logs" "$study/decks"
say "commit $commit, $repeats runs a case on core $timing_core, building on cores $build_cores"

# Draw the rows
for instances in "${rows[@]}"; do
    rm -f "$study/mag/cost_row_$instances.mag" "$study/xschem/cost_row_$instances.sym" \
        "$study/xschem/cost_row_$instances.sch" "$study/spice/cost_row_$instances.spice"
done
say "drawing rows of ${rows[*]} MOS instances"
taskset -c "$build_cores" lib/magic.sh benches/studies/run_cost.tcl "$study" "${rows[@]}" \
    >"$study/logs/magic.log" 2>&1 || { grep -A8 '^error' "$study/logs/magic.log" >&2; fail "Magic failed, see $study/logs/magic.log"; }

# Netlist the schematics and write one deck for each row
for instances in "${rows[@]}"; do
    cell=cost_row_$instances
    [ -s "$study/mag/$cell.mag" ] || fail "no layout $study/mag/$cell.mag"
    taskset -c "$build_cores" lib/netlist.sh "$study/xschem/$cell.sch" "$study/spice/$cell.spice" \
        >"$study/logs/$cell.netlist.log" 2>&1 || { cat "$study/logs/$cell.netlist.log" >&2; fail "netlist of $cell failed"; }
    sed "s/\bcost_row_N\b/$cell/" benches/studies/run_cost.sp >"$study/decks/$cell.sp"
    grep -q "^Xrow .* $cell\$" "$study/decks/$cell.sp" || fail "deck $study/decks/$cell.sp does not instantiate $cell"
done

# Match each layout to its schematic
# signoff sim extracts without the layout match, so signoff extract runs first.
for parasitics in rc c; do
    for instances in "${rows[@]}"; do
        [ "$parasitics" = rc ] || [ "$instances" = 400 ] || continue
        cell=cost_row_$instances
        name=${cell}_$parasitics
        say "extracting $cell with parasitics $parasitics"
        taskset -c "$build_cores" signoff extract "$config" "$cell" -j 2 \
            -D instances="$instances" -D parasitics="$parasitics" \
            --to "$study/extracted/$parasitics" --out "$study/signoff/extract_$name" \
            >"$study/logs/$name.extract.log" 2>&1 || { cat "$study/logs/$name.extract.log" >&2; fail "extraction of $cell failed"; }
    done
done

# Let signoff write each case's deck at tt
for item in "${cases[@]}"; do
    IFS=: read -r instances parasitics solver <<<"$item"
    cell=cost_row_$instances
    name=${cell}_${parasitics}_$solver
    option=
    [ "$solver" = sparse ] || option=$solver
    say "simulating $cell ($parasitics, $solver) with signoff at tt"
    taskset -c "$build_cores" signoff sim "$config" run_cost --corner tt -j 2 \
        -D instances="$instances" -D parasitics="$parasitics" -D solver="$option" --out "$study/signoff/$name" \
        >"$study/logs/$name.sim.log" 2>&1 || { cat "$study/logs/$name.sim.log" >&2; fail "signoff sim of $name failed"; }
    run=$study/signoff/$name/spec/run_cost/tt
    [ -s "$run/run.sp" ] && [ -s "$run/cells.spice" ] || fail "signoff left no deck in $run"
    [ -s "$study/signoff/$name/spice/.spiceinit" ] || fail "signoff left no .spiceinit for $name"
    found=$(awk '$1 ~ /^[Xx]/ && / sky130_fd_pr__nfet_01v8 /' "$run/cells.spice" | wc -l)
    [ "$found" -eq "$instances" ] || fail "$run/cells.spice holds $found MOS instances, not $instances"
done

# Run one case's deck once on the timing core
time_run() {
    local item=$1 repeat=$2
    local instances parasitics solver name run times log status
    IFS=: read -r instances parasitics solver <<<"$item"
    name=cost_row_${instances}_${parasitics}_$solver
    run=$root/$study/signoff/$name/spec/run_cost/tt
    times=$root/$study/times/$name
    log=$times/run_$repeat.log
    status=0
    (cd "$run" && SPICE_USERINIT_DIR=$root/$study/signoff/$name/spice PDK=sky130A \
        taskset -c "$timing_core" "$gnu_time" -f "%e %U %S" -o "$times/time_$repeat.txt" \
        stdbuf -oL ngspice -b run.sp) >"$log" 2>&1 || status=$?
    [ "$status" -eq 0 ] || fail "ngspice exited with $status on $name, see $log"
    if grep -Eq "$error_pattern" "$log"; then
        grep -E "$error_pattern" "$log" | head -3 >&2
        fail "ngspice reported an error on $name, see $log"
    fi
    grep -qi "^Using $solver" "$log" || fail "ngspice did not use the $solver solver on $name, see $log"
    [ "$repeat" -gt 0 ] || return 0

    # Collect the figures of one run
    # ngspice counts parsing inside its expansion time, so setup is the
    # loading time plus the expansion time.
    awk -v name="$name" -v instances="$instances" -v parasitics="$parasitics" -v solver="$solver" \
        -v repeat="$repeat" -v timefile="$times/time_$repeat.txt" '
        function number(text) { return text ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ }
        /^idd_ua +=/ { values["idd"] = $3 }
        /^gm_ms +=/ { values["gm"] = $3 }
        /^Number of lines in the deck/ { sub(/.*= */, ""); values["lines"] = $1 }
        /^Circuit Equations/ { sub(/.*= */, ""); values["equations"] = $1 }
        /^Netlist loading time/ { sub(/.*= */, ""); values["load"] = $1 }
        /^Subckt and Param expansion time/ { sub(/.*= */, ""); values["expand"] = $1 }
        /^Total analysis time/ { sub(/.*= */, ""); values["analysis"] = $1 }
        END {
            if ((getline line < timefile) <= 0) { print "no time in " timefile > "/dev/stderr"; exit 1 }
            split(line, seconds, " ")
            split("idd gm lines equations load expand analysis", keys, " ")
            for (k = 1; k <= 7; k++) {
                if (!number(values[keys[k]]) || values[keys[k]] + 0 <= 0) {
                    print "no " keys[k] " figure in the log of " name " run " repeat > "/dev/stderr"; exit 1
                }
            }
            wall = seconds[1]; cpu = seconds[2] + seconds[3]
            if (!number(wall) || wall + 0 <= 0 || cpu <= 0) { print "no time for " name " run " repeat > "/dev/stderr"; exit 1 }
            printf "%s %d %s %s %d %s %.3f %.6f %s %d %d %s %s\n", name, instances, parasitics, solver, repeat, wall, cpu,
                values["load"] + values["expand"], values["analysis"], values["lines"], values["equations"],
                values["idd"], values["gm"]
        }' "$log" >>"$study/times.txt" || fail "figures of $name run $repeat are incomplete, see $log"
    tail -n 1 "$study/times.txt" | awk '{ printf "run_cost:   %s run %d: %s s wall, %s s CPU\n", $1, $5, $6, $7 }'
}

# Warm up every case once
# The untimed run leaves the model files in the page cache.
: >"$study/times.txt"
for item in "${cases[@]}"; do
    IFS=: read -r instances parasitics solver <<<"$item"
    rm -rf "$study/times/cost_row_${instances}_${parasitics}_$solver"
    mkdir -p "$study/times/cost_row_${instances}_${parasitics}_$solver"
    time_run "$item" 0
done

# Time every case in turn, repeat by repeat
# Taking the cases in turn spreads a busy spell of the shared machine over all
# of them instead of over the one that happens to be running.
for repeat in $(seq 1 "$repeats"); do
    say "timing repeat $repeat of $repeats on core $timing_core"
    for item in "${cases[@]}"; do
        time_run "$item" "$repeat"
    done
done

# Count the resistors of each netlist
: >"$study/resistors.txt"
for item in "${cases[@]}"; do
    IFS=: read -r instances parasitics solver <<<"$item"
    name=cost_row_${instances}_${parasitics}_$solver
    awk -v name="$name" '$1 ~ /^[Rr]/ { resistors++ } END { printf "%s %d\n", name, resistors }' \
        "$study/signoff/$name/spec/run_cost/tt/cells.spice" >>"$study/resistors.txt"
done

# Average the repeats and fit the rc rows of each solver
awk -v commit="$commit" -v core="$timing_core" -v repeats="$repeats" '
    FNR == NR { resistors[$1] = $2; next }
    {
        if (!($1 in count)) { order[++cases] = $1; instances[$1] = $2; parasitics[$1] = $3; solver[$1] = $4 }
        count[$1]++; wall[$1] += $6; cpu[$1] += $7; setup[$1] += $8; analysis[$1] += $9
        if (!($1 in low) || $6 < low[$1]) low[$1] = $6
        if ($6 > high[$1]) high[$1] = $6
        lines[$1] = $10; equations[$1] = $11; idd[$1] = $12; gm[$1] = $13
    }
    END {
        printf "commit %s, ngspice -b on core %d, mean of %d runs\n\n", commit, core, repeats
        printf "%-24s %5s %4s %6s %7s %7s %7s %7s %7s %10s %6s %6s %6s %9s %7s\n", "netlist", "mos", "pex", "solver", \
            "wall_s", "cpu_s", "min_s", "max_s", "setup_s", "analysis_s", "lines", "equ", "res", "idd_ua", "gm_ms"
        for (k = 1; k <= cases; k++) {
            n = order[k]
            if (count[n] != repeats) { print "run_cost: " n " has " count[n] " runs, not " repeats > "/dev/stderr"; exit 1 }
            w = wall[n] / count[n]; c = cpu[n] / count[n]
            printf "%-24s %5d %4s %6s %7.3f %7.3f %7.2f %7.2f %7.3f %10.3f %6d %6d %6d %9.1f %7.3f\n", n, instances[n], \
                parasitics[n], solver[n], w, c, low[n], high[n], setup[n] / count[n], analysis[n] / count[n], lines[n], \
                equations[n], resistors[n], idd[n], gm[n]
            if (parasitics[n] == "rc") {
                s = solver[n]; points[s]++; x[s, points[s]] = instances[n]; yw[s, points[s]] = w; yc[s, points[s]] = c
            }
        }
        printf "\nfit over the rc rows, seconds = a + b * instances\n"
        split("sparse klu", solvers, " ")
        split("wall cpu", kinds, " ")
        for (m = 1; m <= 2; m++) {
            s = solvers[m]
            if (points[s] < 2) { print "run_cost: fewer than two rc rows of " s " to fit" > "/dev/stderr"; exit 1 }
            for (j = 1; j <= 2; j++) {
                sx = sy = sxx = sxy = 0
                for (i = 1; i <= points[s]; i++) {
                    y = (j == 1) ? yw[s, i] : yc[s, i]
                    sx += x[s, i]; sy += y; sxx += x[s, i] * x[s, i]; sxy += x[s, i] * y
                }
                b = (points[s] * sxy - sx * sy) / (points[s] * sxx - sx * sx)
                a = (sy - b * sx) / points[s]
                worst = 0
                for (i = 1; i <= points[s]; i++) {
                    y = (j == 1) ? yw[s, i] : yc[s, i]
                    residual = y - a - b * x[s, i]
                    if (residual < 0) residual = -residual
                    if (residual > worst) worst = residual
                }
                printf "%-6s %-4s a = %6.3f s  b = %5.2f ms an instance  largest residual %.3f s\n", s, kinds[j], a, b * 1000, worst
            }
        }
    }' "$study/resistors.txt" "$study/times.txt" >"$study/summary.txt" || fail "the summary could not be made"

say "done, figures in $study/summary.txt"
cat "$study/summary.txt"
