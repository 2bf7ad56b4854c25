#!/bin/sh
# Limit cycle study

set -u

here=$(cd "$(dirname "$0")" && pwd)

study=limitcycle
. "$here/../prepare.sh"

project=$(cd "$here/../.." && pwd)
# compare with c3f94b2 unless another commit is given
old_commit=${1:-c3f94b2}
states=12
seeds=40
parallel=6
ramp=1e-6
run_end=151e-6
window=50e-6
span_limit=5e-3
nominal_points="ss:27:1.2 ss:-40:1.08 tt:-40:1.08"
sample_points="ss:-40:1.08 tt:-40:1.08"
loop_points="ss:27:1.2 ss:-40:1.08 ff:27:1.2"
miller_points="ss:27:1.2"

# check project set-up
for tool in git awk sed grep sort cut wc cp cmp date; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "$study: $tool is not on PATH" >&2
        exit 1
    fi
done
if ! git -C "$project" cat-file -e "$old_commit^{commit}" 2>/dev/null; then
    echo "$study: commit $old_commit is not in the history of $project" >&2
    exit 1
fi
if [ ! -x "$project/target/release/torab" ]; then
    echo "$study: no target/release/torab, build it with cargo build --release --locked" >&2
    exit 1
fi
for file in "$project/designs/wiring.toml" "$project/cells/acbc.spice" \
    "$here/oscillation.awk" "$here/margin.awk"; do
    if [ ! -f "$file" ]; then
        echo "$study: no $file" >&2
        exit 1
    fi
done
for deck in powerup loop miller; do
    if [ ! -f "$work/$deck.sp" ]; then
        echo "$study: no deck $deck.sp in $here" >&2
        exit 1
    fi
done
started=$(date +%s)

# The project's torab may be rebuilt while the study runs, so a copy is used.
cp "$project/target/release/torab" "$work/torab" || exit 1

# Keep the model evaluation of every ngspice run on one thread.
OMP_NUM_THREADS=1
export OMP_NUM_THREADS

# print one cell, old from the commit and new from the working tree
show_cell() {
    if [ "$1" = old ]; then
        git -C "$project" show "$old_commit:cells/$2.spice"
    else
        cat "$project/cells/$2.spice"
    fi
}

# print a number that a log line gives after its key
log_value() {
    value=$(awk -v tag="$2" -v key="$3" '$1 == tag {
            for (i = 2; i < NF; i++) if ($i == key) { print $(i + 1); exit }
        }' "$1")
    case $value in
        '' | *[!0-9eE.+-]*)
            echo "$study: no number for $3 on the $2 line of $1" >&2
            return 1
            ;;
    esac
    echo "$value"
}

# print the value of one row of a figure file
figure() {
    value=$(awk -F'|' -v row="$2" '$1 == row { print $2; found = 1; exit } END { if (!found) exit 1 }' "$1")
    if [ $? -ne 0 ] || [ -z "$value" ]; then
        echo "$study: no row '$2' in $1" >&2
        return 1
    fi
    echo "$value"
}

build_copy() {
    copy=$1
    folder="$work/$copy"
    mkdir "$folder" || return 1
    if [ "$copy" = old ]; then
        source="commit $old_commit"
    else
        source="the working tree"
    fi
    echo "$study: building the $copy study copy from $source"
    show_cell "$copy" acbc > "$folder/acbc_plain.spice" || return 1

    # add wiring budget
    if ! (cd "$project" && "$work/torab" wiring-study --wiring designs/wiring.toml \
        --schematic "$folder/acbc_plain.spice" --out "$folder/acbc.spice") \
        > "$folder/wiring.log" 2>&1; then
        echo "$study: torab wiring-study failed on the $copy copy" >&2
        cat "$folder/wiring.log" >&2
        return 1
    fi
    nets=$(grep -c '^\[net\.' "$project/designs/wiring.toml")
    capacitors=$(grep -c '^Cwire_' "$folder/acbc.spice")
    if [ "$nets" -eq 0 ] || [ "$nets" -ne "$capacitors" ]; then
        echo "$study: the $copy copy has $capacitors wiring capacitors for $nets nets" >&2
        return 1
    fi

    # gather subcells
    cells=$(awk '/^X/ { for (i = NF; i > 0; i--) if ($i !~ /=/) { print $i; break } }' \
        "$folder/acbc_plain.spice" | grep -v '^sky130_fd_pr__' | sort -u)
    if [ -z "$cells" ]; then
        echo "$study: the $copy schematic instantiates no subcells" >&2
        return 1
    fi
    : > "$folder/cells.spice"
    for cell in $cells; do
        show_cell "$copy" "$cell" >> "$folder/cells.spice" || return 1
        if ! grep -q "^\.subckt $cell " "$folder/cells.spice"; then
            echo "$study: cells/$cell.spice of the $copy copy defines no $cell" >&2
            return 1
        fi
    done
    cat "$folder/acbc.spice" >> "$folder/cells.spice"

    # open Cm at OUT for the Miller deck
    sed 's/^XCm v1 OUT mim_cm$/XCm v1 cm mim_cm/' "$folder/cells.spice" > "$folder/miller_cells.spice"
    if [ "$(grep -c '^XCm v1 cm mim_cm$' "$folder/miller_cells.spice")" -ne 1 ]; then
        echo "$study: the $copy copy has no single Cm from v1 to OUT" >&2
        return 1
    fi

    # count fingers, in the amplifier itself (older commits) or in its group cells
    m3_fingers=$(grep -c '^XM3_' "$folder/cells.spice")
    ma_fingers=$(grep -c '^XMa_' "$folder/cells.spice")
    ma0_fingers=$(grep -c '^XMa0_' "$folder/cells.spice")
    ma1_fingers=$(grep -c '^XMa1_' "$folder/cells.spice")
    if [ "$m3_fingers" -eq 0 ] || [ "$ma_fingers" -eq 0 ] || [ "$ma0_fingers" -eq 0 ]; then
        echo "$study: the $copy copy lacks M3, Ma or Ma0" >&2
        return 1
    fi

    # The decks read Ma1 from its first finger as the whole device.
    if [ "$ma1_fingers" -ne 1 ] || ! grep -qi '^XMa1_1 va va VDD VDD ' "$folder/cells.spice"; then
        echo "$study: the $copy copy has $ma1_fingers fingers of Ma1, not the single diode Ma1_1 on va" >&2
        return 1
    fi

    # The instance path of each probed device below the amplifier: none when the amplifier
    # holds the device itself, the group cell's instance when a group cell does
    for device in M3 Ma Ma1; do
        holder=$(awk -v finger="X${device}_1" '
            tolower($1) == ".subckt" { cell = $2 }
            $1 == finger { print cell; found = 1; exit }
            END { if (!found) exit 1 }' "$folder/cells.spice") || {
            echo "$study: the $copy copy has no ${device}_1 in any subcircuit" >&2
            return 1
        }
        if [ "$holder" = acbc ]; then
            path=""
        elif [ "$(grep -c "^X$holder .* $holder\$" "$folder/acbc.spice")" -eq 1 ]; then
            path="x$holder."
        else
            echo "$study: the $copy copy does not place $holder, which holds $device, exactly once" >&2
            return 1
        fi
        echo "$path" > "$folder/path_$device"
    done
    echo "$m3_fingers" > "$folder/m3_fingers"
    awk -v count="$ma_fingers" 'BEGIN { for (i = 1; i <= count; i++) printf "%s%d", (i > 1 ? " " : ""), i; print "" }' \
        > "$folder/ma_list"
    ma1=$(grep '^XMa1_1 ' "$folder/cells.spice" | sed 's/.* w=\([^ ]*\) l=\([^ ]*\) .*/\1\/\2/')
    ma0=$(grep '^XMa0_1 ' "$folder/cells.spice" | sed 's/.* w=\([^ ]*\) l=\([^ ]*\) .*/\1\/\2/')
    echo "    subcells $(echo $cells), $capacitors wiring capacitors, M3 in $m3_fingers fingers, Ma in $ma_fingers," \
        "Ma0 $ma0_fingers x $ma0 um, Ma1 $ma1 um"
}

# print a point as a name for folders and as words for the reader
point_name() {
    echo "$1" | awk -F: '{ printf "%s_%sC_%sV\n", $1, $2, $3 }'
}
point_words() {
    echo "$1" | awk -F: '{ printf "%s, %s C, %s V\n", $1, $2, $3 }'
}

# fill in point and sample of a deck in its own run folder, and queue the run
place_run() {
    copy=$1
    deck=$2
    point=$3
    seed=$4
    run=$5
    process=${point%%:*}
    rest=${point#*:}
    temp=${rest%%:*}
    vdd=${rest#*:}
    case $process in
        ss) res=high; cap=high; rescap=res_high__cap_high ;;
        tt) res=nom; cap=nom; rescap=res_typical__cap_typical ;;
        ff) res=low; cap=low; rescap=res_low__cap_low ;;
        *)
            echo "$study: no resistor and capacitor corner for process $process" >&2
            return 1
            ;;
    esac
    if [ "$seed" -eq 0 ]; then mismatch=0; seed=1; else mismatch=1; fi
    folder="$work/$copy/$run"
    mkdir "$folder" || return 1
    cp "$work/$copy/cells.spice" "$work/$copy/miller_cells.spice" "$folder/" || return 1
    sed -e "s|@PROCESS@|$process|g" -e "s|@RES@|$res|g" -e "s|@CAP@|$cap|g" \
        -e "s|@RESCAP@|$rescap|g" -e "s|@TEMP@|$temp|g" -e "s|@VDD@|$vdd|g" \
        -e "s|@MISMATCH@|$mismatch|g" -e "s|@SEED@|$seed|g" \
        -e "s|@MA_FINGERS@|$(cat "$work/$copy/ma_list")|g" -e "s|@PATH_M3@|$(cat "$work/$copy/path_M3")|g" \
        -e "s|@PATH_MA@|$(cat "$work/$copy/path_Ma")|g" -e "s|@PATH_MA1@|$(cat "$work/$copy/path_Ma1")|g" \
        "$work/$deck.sp" > "$folder/$deck.sp" || return 1
    if grep -q '@[A-Z_]*@' "$folder/$deck.sp"; then
        echo "$study: $deck.sp keeps a placeholder: $(grep -o '@[A-Z_]*@' "$folder/$deck.sp" | sort -u | tr '\n' ' ')" >&2
        return 1
    fi
    echo "$copy $run $deck" >> "$work/queue"
}

# Skip every .spiceinit (-n) and set the compatibility mode on the command line,
# as the project's benches run, so that the model bins match theirs.
run_queue() {
    total=$(wc -l < "$work/queue")
    echo "$study: running $total decks, $parallel at a time"
    running=""
    count=0
    ended=0
    while read -r copy run deck; do
        (
            cd "$work/$copy/$run" || exit 1
            ngspice -n -D ngbehavior=hsa -b "$deck.sp" > "$deck.log" 2>&1 < /dev/null
            echo $? > "$deck.status"
        ) &
        running="$running $!"
        count=$((count + 1))
        if [ "$count" -ge "$parallel" ]; then
            set -- $running
            wait "$1"
            shift
            running="$*"
            count=$((count - 1))
            ended=$((ended + 1))
            if [ $((ended % 24)) -eq 0 ]; then
                echo "$study: $ended of $total runs ended after $(($(date +%s) - started)) s"
            fi
        fi
    done < "$work/queue"
    wait
    echo "$study: all $total runs ended after $(($(date +%s) - started)) s"
}

# check one run, and print why it failed
run_fault() {
    folder="$work/$1/$2"
    deck=$3
    if [ ! -f "$folder/$deck.status" ]; then
        echo "no exit status, ngspice crashed or was stopped"
    elif [ "$(cat "$folder/$deck.status")" != 0 ]; then
        echo "ngspice exited with status $(cat "$folder/$deck.status")"
    elif grep -qiE 'error|abort|too small|fatal|could not|not converge|no convergence' "$folder/$deck.log"; then
        echo "the log reports: $(grep -iE 'error|abort|too small|fatal|could not|not converge|no convergence' "$folder/$deck.log" | head -n 1)"
    fi
}

# check every run, and show the end of the log of each failed one
check_runs() {
    runs=0
    failed=0
    : > "$work/failed"
    while read -r copy run deck; do
        runs=$((runs + 1))
        fault=$(run_fault "$copy" "$run" "$deck")
        if [ -n "$fault" ]; then
            failed=$((failed + 1))
            echo "$copy $run" >> "$work/failed"
            echo "$study: $deck.sp failed in $run on the $copy copy: $fault" >&2
            tail -n 20 "$work/$copy/$run/$deck.log" >&2
        fi
    done < "$work/queue"
}

# tell whether a run failed
has_failed() {
    grep -qxF "$1 $2" "$work/failed"
}

# write rest and oscillation figures of one power-up run
powerup_figures() {
    copy=$1
    folder="$work/$copy/$2"
    log="$folder/powerup.log"
    ma1=$(log_value "$log" rest ma1) || return 1
    gm=$(log_value "$log" rest ma1_gm) || return 1
    ma=$(log_value "$log" rest ma) || return 1
    m3=$(log_value "$log" rest m3_finger) || return 1
    iq=$(log_value "$log" rest iq) || return 1
    out=$(log_value "$log" rest out) || return 1
    v2=$(log_value "$log" rest v2) || return 1
    va=$(log_value "$log" rest va) || return 1
    m3_fingers=$(cat "$work/$copy/m3_fingers")
    awk -v ma1="$ma1" -v gm="$gm" -v ma="$ma" -v m3="$m3" -v m3_fingers="$m3_fingers" \
        -v iq="$iq" -v out="$out" -v v2="$v2" -v va="$va" 'BEGIN {
            printf "Rest supply current (uA)|%.2f\n", iq * 1e6
            printf "Rest OUT (V)|%.4f\n", out
            printf "Rest v2 (V)|%.4f\n", v2
            printf "Rest va (V)|%.4f\n", va
            printf "Rest Ma (uA)|%.4f\n", ma * 1e6
            printf "Rest Ma1 (uA)|%.4f\n", ma1 * 1e6
            printf "Rest Ma1 share of Ma|%.3f\n", ma1 / ma
            printf "Rest Ma1 gm (uS)|%.3f\n", gm * 1e6
            printf "Rest Ma1 gm/Id (1/V)|%.2f\n", gm / ma1
            printf "Rest M3 (uA)|%.2f\n", m3 * m3_fingers * 1e6
        }' > "$folder/powerup.fig"
    if ! awk -f "$here/oscillation.awk" -v window="$window" -v run_end="$run_end" -v ramp="$ramp" \
        -v span_limit="$span_limit" -v m3_fingers="$m3_fingers" -v ma1_rest="$ma1" \
        -v m3_finger_rest="$m3" "$folder/powerup.dat" "$folder/powerup.dat" >> "$folder/powerup.fig"; then
        echo "$study: the power-up data in $2 of the $copy copy is unreadable" >&2
        return 1
    fi
}

# print figures of both copies side by side
print_figures() {
    if [ "$(cut -d'|' -f1 "$work/old/$1")" != "$(cut -d'|' -f1 "$work/new/$1")" ]; then
        echo "$study: the old and new figures of $1 differ in their rows" >&2
        return 1
    fi
    printf '    %-50s %-12s %s\n' figure old new
    awk -F'|' 'NR == FNR { row[FNR] = $1; old[FNR] = $2; next }
        { printf "    %-50s %-12s %s\n", row[FNR], old[FNR], $2 }' \
        "$work/old/$1" "$work/new/$1"
}

# print loop figures of every held state of one point
print_states() {
    deck=$1
    run=$2
    printf '    %-4s %8s %8s %6s %9s %8s %9s %8s %9s %8s %9s\n' copy 'sink uA' 'Ma1 uA' share \
        'into va' 'M3 uA' 'UGF MHz' 'PM deg' crossings 'GM dB' 'at MHz'
    for copy in old new; do
        folder="$work/$copy/$run"
        log="$folder/$deck.log"
        if has_failed "$copy" "$run"; then
            echo "$study: no held states of the $copy copy in $run, its run failed" >&2
            return 1
        fi
        found=$(awk '$1 == "state"' "$log" | wc -l)
        if [ "$found" -ne "$states" ]; then
            echo "$study: $deck.log of the $copy copy in $run holds $found states, not $states" >&2
            return 1
        fi
        fingers=$(cat "$work/$copy/m3_fingers")
        state=1
        while [ "$state" -le "$states" ]; do
            line=$(awk -v state="$state" '$1 == "state" && $2 == state' "$log")
            if [ -z "$line" ]; then
                echo "$study: $deck.log of the $copy copy in $run has no state $state" >&2
                return 1
            fi
            echo "$line" > "$folder/state"
            figures=""
            for key in sink share inj ma1_rest ma1 m3_finger; do
                value=$(log_value "$folder/state" state "$key") || return 1
                figures="$figures $value"
            done
            margins=$(awk -f "$here/margin.awk" "$folder/${deck}_$state.dat") || return 1
            if [ "$(echo "$margins" | wc -w)" -ne 5 ]; then
                echo "$study: unparsed margins of ${deck}_$state.dat in $run: $margins" >&2
                return 1
            fi
            echo $figures $margins | awk -v copy="$copy" -v fingers="$fingers" '{
                    sink = $1; share = $2; inj = $3; rest = $4; ma1 = $5; m3 = $6 * fingers
                    if (share < 1 && (ma1 / (share * rest) - 1) ^ 2 > 1e-4) {
                        printf "Ma1 held at %.4g A, not %.4g A\n", ma1, share * rest > "/dev/stderr"
                        exit 1
                    }
                    printf "    %-4s %8.0f %8.4f %6.3f %9.4f %8.2f %9.3f %8.1f %9d %8s %9s\n",
                        copy, sink * 1e6, ma1 * 1e6, ma1 / rest, inj * 1e6, m3 * 1e6, $7, $8, $9, $10, $11
                }' || return 1
            state=$((state + 1))
        done
    done
}

# write one line for each mismatch sample of a point: seed, outcome and figures
gather_samples() {
    copy=$1
    point=$2
    table="$work/$copy/samples_$(point_name "$point")"
    : > "$table"
    seed=1
    while [ "$seed" -le "$seeds" ]; do
        run="powerup_$(point_name "$point")_seed$seed"
        fig="$work/$copy/$run/powerup.fig"
        log="$work/$copy/$run/powerup.log"
        if ! has_failed "$copy" "$run" && powerup_figures "$copy" "$run" &&
            span=$(figure "$fig" "OUT span (mV)") &&
            oscillation=$(figure "$fig" "Oscillation") &&
            least=$(figure "$fig" "Ma1 least after the ramp (share of rest)") &&
            last=$(figure "$fig" "Ma1 last under 10 % of rest (us after the ramp)") &&
            ma1=$(log_value "$log" rest ma1) && ma=$(log_value "$log" rest ma); then
            if [ "$oscillation" = settled ]; then outcome=settled; else outcome=cycling; fi
            echo "$seed $outcome $ma1 $ma $span $least $last $(echo "$oscillation" | tr ' ' '_')" >> "$table"
        else
            echo "$seed failed" >> "$table"

            # Count a sample whose log or data cannot be read as a failed run.
            if ! has_failed "$copy" "$run"; then
                echo "$copy $run" >> "$work/failed"
                failed=$((failed + 1))
                echo "$study: seed $seed at $(point_words "$point") failed on the $copy copy" >&2
            fi
        fi
        seed=$((seed + 1))
    done
}

# print the outcome and spread of the samples of one point
print_samples() {
    for copy in old new; do
        awk -v copy="$copy" -v limit="$span_limit" '
            $2 == "failed" { failed = failed " " $1; nfailed++; next }
            NF != 8 { print "unparsed sample line: " $0 > "/dev/stderr"; bad = 1; exit 1 }
            {
                n++
                ma1 = $3 * 1e6; share = $3 / $4
                if ($2 == "cycling") { cycling = cycling " " $1; ncycling++ }
                if (n == 1 || ma1 < least_ma1) least_ma1 = ma1
                if (n == 1 || share < least_share) least_share = share
                sum_ma1 += ma1; square_ma1 += ma1 * ma1
                sum_share += share; square_share += share * share
                if ($2 == "settled" && $7 != "never" && $7 > latest) { latest = $7; latest_seed = $1 }
            }
            END {
                if (bad) exit 1
                if (n < 2) { print copy ": fewer than two samples ran" > "/dev/stderr"; exit 1 }
                mean_ma1 = sum_ma1 / n; mean_share = sum_share / n
                sigma_ma1 = sqrt((square_ma1 - n * mean_ma1 ^ 2) / (n - 1))
                sigma_share = sqrt((square_share - n * mean_share ^ 2) / (n - 1))
                printf "    %-4s %4d %6d %7d %9.4f %9.4f %9.4f %7.3f %7.3f %7.3f\n", copy, n + nfailed, nfailed + 0,
                    ncycling + 0, least_ma1, mean_ma1, sigma_ma1, least_share, mean_share, sigma_share
                printf "         cycling seeds:%s\n", (ncycling ? cycling : " none")
                if (nfailed) printf "         failed seeds:%s\n", failed
                if (latest_seed) printf "         latest Ma1 under 10 %% of rest in a settled sample: %.2f us after the ramp (seed %d)\n", latest, latest_seed
                else printf "         no settled sample has Ma1 under 10 %% of rest after the ramp\n"
            }' "$work/$copy/samples_$(point_name "$1")" || return 1
        awk '$2 == "cycling" { printf "         seed %d: OUT spans %s mV, %s\n", $1, $5, $8 }' \
            "$work/$copy/samples_$(point_name "$1")" | tr '_' ' '
    done
}

# check that one seed repeats and that the seeds differ
check_seeds() {
    point=$1
    for copy in old new; do
        name=$(point_name "$point")
        first="$work/$copy/powerup_${name}_seed1/powerup.log"
        again="$work/$copy/powerup_${name}_seed1_again/powerup.log"
        if has_failed "$copy" "powerup_${name}_seed1" || has_failed "$copy" "powerup_${name}_seed1_again"; then
            echo "$study: seed 1 at $(point_words "$point") failed on the $copy copy, so its repeat cannot be compared" >&2
            return 1
        fi
        if [ "$(grep '^rest ' "$first")" != "$(grep '^rest ' "$again")" ] || [ -z "$(grep '^rest ' "$first")" ]; then
            echo "$study: seed 1 at $(point_words "$point") gives two rest states on the $copy copy" >&2
            return 1
        fi
        if ! cmp -s "$work/$copy/powerup_${name}_seed1/powerup.dat" "$work/$copy/powerup_${name}_seed1_again/powerup.dat"; then
            echo "$study: seed 1 at $(point_words "$point") gives two transients on the $copy copy" >&2
            return 1
        fi

        # Count whole rest lines, which two true samples never share.
        ran=0
        seed=1
        : > "$work/$copy/rest_$name"
        while [ "$seed" -le "$seeds" ]; do
            run="powerup_${name}_seed$seed"
            if ! has_failed "$copy" "$run"; then
                grep '^rest ' "$work/$copy/$run/powerup.log" >> "$work/$copy/rest_$name"
                ran=$((ran + 1))
            fi
            seed=$((seed + 1))
        done
        distinct=$(sort -u "$work/$copy/rest_$name" | wc -l)
        if [ "$distinct" -ne "$ran" ] || grep -qxF "$(grep '^rest ' "$work/$copy/powerup_$name/powerup.log")" "$work/$copy/rest_$name"; then
            echo "$study: $ran samples of the $copy copy at $(point_words "$point") give $distinct rest states, or one as without mismatch" >&2
            return 1
        fi
        ma1=$(log_value "$first" rest ma1) || return 1
        echo "    $copy: seed 1 run twice gives one rest state (Ma1 $ma1 A) and one transient, $ran seeds give $distinct rest states"
    done
}

build_copy old || exit 1
build_copy new || exit 1

# queue every run
: > "$work/queue"
for copy in old new; do
    for point in $nominal_points; do
        place_run "$copy" powerup "$point" 0 "powerup_$(point_name "$point")" || exit 1
    done
    for point in $loop_points; do
        place_run "$copy" loop "$point" 0 "loop_$(point_name "$point")" || exit 1
    done
    for point in $miller_points; do
        place_run "$copy" miller "$point" 0 "miller_$(point_name "$point")" || exit 1
    done
    for point in $sample_points; do
        place_run "$copy" powerup "$point" 1 "powerup_$(point_name "$point")_seed1_again" || exit 1
        seed=1
        while [ "$seed" -le "$seeds" ]; do
            place_run "$copy" powerup "$point" "$seed" "powerup_$(point_name "$point")_seed$seed" || exit 1
            seed=$((seed + 1))
        done
    done
done

run_queue
check_runs
broken=0

# report power-up without mismatch
for point in $nominal_points; do
    run="powerup_$(point_name "$point")"
    echo "$study: power-up at $(point_words "$point"), VDD ramped in 1 us, last 50 us of 151 us, no mismatch"
    if has_failed old "$run" || has_failed new "$run"; then
        echo "$study: no figures, a run failed" >&2
        broken=1
        continue
    fi
    if ! powerup_figures old "$run" || ! powerup_figures new "$run" || ! print_figures "$run/powerup.fig"; then
        broken=1
    fi
done

# report mismatch samples
for point in $sample_points; do
    echo "$study: $seeds mismatch samples at $(point_words "$point"), fast ramp, cycling when OUT spans over 5 mV in the last 50 us"
    if ! gather_samples old "$point" || ! gather_samples new "$point"; then
        broken=1
        continue
    fi
    printf '    %-4s %4s %6s %7s %9s %9s %9s %7s %7s %7s\n' copy runs failed cycling \
        'Ma1 least' mean sigma 'share' mean sigma
    print_samples "$point" || broken=1
    check_seeds "$point" || broken=1
done

# report held states
for point in $loop_points; do
    echo "$study: loop gain at held states, $(point_words "$point"), broken between OUT and INN (Tian's probe)"
    print_states loop "loop_$(point_name "$point")" || broken=1
done
for point in $miller_points; do
    echo "$study: Miller loop gain at held states, $(point_words "$point"), broken between OUT and Cm, outer loop open in ac"
    print_states miller "miller_$(point_name "$point")" || broken=1
done

# report outcome
echo "$study: $failed of $runs runs failed, the study took $(($(date +%s) - started)) s"
if [ "$broken" -ne 0 ]; then
    echo "$study: some figures could not be read, see the messages above" >&2
fi
[ "$failed" -eq 0 ] && [ "$broken" -eq 0 ]
