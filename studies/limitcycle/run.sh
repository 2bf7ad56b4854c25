#!/bin/sh
# Limit cycle study

set -u

here=$(cd "$(dirname "$0")" && pwd)

study=limitcycle
. "$here/../prepare.sh"

project=$(cd "$here/../.." && pwd)
old_commit=c3f94b2
states=12

# check project set-up
for tool in git awk sed; do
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

# The project's torab may be rebuilt while the study runs, so a copy is used.
cp "$project/target/release/torab" "$work/torab" || exit 1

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

    # count fingers
    m3_fingers=$(grep -c '^XM3_' "$folder/acbc_plain.spice")
    ma_fingers=$(grep -c '^XMa_' "$folder/acbc_plain.spice")
    if [ "$m3_fingers" -eq 0 ] || [ "$ma_fingers" -eq 0 ] ||
        ! grep -q '^XMa1_1 va va VDD VDD ' "$folder/acbc_plain.spice"; then
        echo "$study: the $copy copy lacks M3, Ma or the diode Ma1_1 on va" >&2
        return 1
    fi
    echo "$m3_fingers" > "$folder/m3_fingers"
    echo "$ma_fingers" > "$folder/ma_fingers"
    echo "    subcells $(echo $cells), $capacitors wiring capacitors, M3 in $m3_fingers fingers, Ma in $ma_fingers"

    cp "$work"/*.sp "$folder/" || return 1
}

# Skip every .spiceinit (-n) and set the compatibility mode on the command line,
# as the project's benches run, so that the model bins match theirs.
run_deck() {
    deck=$1
    echo "$study: running $deck.sp on the old and new copies"
    (cd "$work/old" && exec ngspice -n -D ngbehavior=hsa -b "$deck.sp") > "$work/old/$deck.log" 2>&1 &
    old_pid=$!
    (cd "$work/new" && exec ngspice -n -D ngbehavior=hsa -b "$deck.sp") > "$work/new/$deck.log" 2>&1 &
    new_pid=$!
    wait "$old_pid"
    old_status=$?
    wait "$new_pid"
    new_status=$?
    status=0
    for copy in old new; do
        runs=$((runs + 1))
        if [ "$copy" = old ]; then code=$old_status; else code=$new_status; fi
        log="$work/$copy/$deck.log"
        if [ "$code" -ne 0 ] || grep -qi error "$log"; then
            echo "$study: $deck.sp failed on the $copy copy" >&2
            cat "$log" >&2
            failed=$((failed + 1))
            status=1
        fi
    done
    return $status
}

# print figures of both copies side by side
print_figures() {
    if [ "$(cut -d'|' -f1 "$work/old/$1")" != "$(cut -d'|' -f1 "$work/new/$1")" ]; then
        echo "$study: the old and new figures of $1 differ in their rows" >&2
        return 1
    fi
    printf '    %-46s %-12s %s\n' figure old new
    awk -F'|' 'NR == FNR { row[FNR] = $1; old[FNR] = $2; next }
        { printf "    %-46s %-12s %s\n", row[FNR], old[FNR], $2 }' \
        "$work/old/$1" "$work/new/$1"
}

# print loop figures of every held state
print_states() {
    deck=$1
    printf '    %-4s %8s %8s %6s %9s %8s %9s %8s %9s %8s %9s\n' copy 'sink uA' 'Ma1 uA' share \
        'into va' 'M3 uA' 'UGF MHz' 'PM deg' crossings 'GM dB' 'at MHz'
    for copy in old new; do
        log="$work/$copy/$deck.log"
        found=$(awk '$1 == "state"' "$log" | wc -l)
        if [ "$found" -ne "$states" ]; then
            echo "$study: $deck.log of the $copy copy holds $found states, not $states" >&2
            return 1
        fi
        fingers=$(cat "$work/$copy/m3_fingers")
        state=1
        while [ "$state" -le "$states" ]; do
            line=$(awk -v state="$state" '$1 == "state" && $2 == state' "$log")
            if [ -z "$line" ]; then
                echo "$study: $deck.log of the $copy copy has no state $state" >&2
                return 1
            fi
            echo "$line" > "$work/$copy/state"
            figures=""
            for key in sink share inj ma1_rest ma1 m3_finger; do
                value=$(log_value "$work/$copy/state" state "$key") || return 1
                figures="$figures $value"
            done
            margins=$(awk -f "$here/margin.awk" "$work/$copy/${deck}_$state.dat") || return 1
            if [ "$(echo "$margins" | wc -w)" -ne 5 ]; then
                echo "$study: unparsed margins of ${deck}_$state.dat: $margins" >&2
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

runs=0
failed=0
build_copy old || exit 1
build_copy new || exit 1

# run power-up
run_deck powerup || { echo "$study: $failed of $runs runs failed"; exit 1; }
for copy in old new; do
    log="$work/$copy/powerup.log"
    ma1=$(log_value "$log" rest ma1) || exit 1
    ma=$(log_value "$log" rest ma_finger) || exit 1
    m3=$(log_value "$log" rest m3_finger) || exit 1
    iq=$(log_value "$log" rest iq) || exit 1
    out=$(log_value "$log" rest out) || exit 1
    v2=$(log_value "$log" rest v2) || exit 1
    va=$(log_value "$log" rest va) || exit 1
    m3_fingers=$(cat "$work/$copy/m3_fingers")
    ma_fingers=$(cat "$work/$copy/ma_fingers")
    awk -v ma1="$ma1" -v ma="$ma" -v ma_fingers="$ma_fingers" -v m3="$m3" \
        -v m3_fingers="$m3_fingers" -v iq="$iq" -v out="$out" -v v2="$v2" -v va="$va" 'BEGIN {
            printf "Rest supply current (uA)|%.2f\n", iq * 1e6
            printf "Rest OUT (V)|%.4f\n", out
            printf "Rest v2 (V)|%.4f\n", v2
            printf "Rest va (V)|%.4f\n", va
            printf "Rest Ma1 (uA)|%.4f\n", ma1 * 1e6
            printf "Rest Ma1 share of Ma|%.3f\n", ma1 / (ma * ma_fingers)
            printf "Rest M3 (uA)|%.2f\n", m3 * m3_fingers * 1e6
        }' > "$work/$copy/powerup.fig"
    if ! awk -f "$here/oscillation.awk" -v window=50e-6 -v run_end=151e-6 \
        -v m3_fingers="$m3_fingers" -v ma1_rest="$ma1" -v m3_finger_rest="$m3" \
        "$work/$copy/powerup.dat" "$work/$copy/powerup.dat" >> "$work/$copy/powerup.fig"; then
        echo "$study: the power-up data of the $copy copy is unreadable" >&2
        exit 1
    fi
done
echo "$study: power-up at ss, 27 C, 1.2 V, VDD ramped in 1 us, last 50 us of 151 us"
print_figures powerup.fig || exit 1

# probe held states
run_deck loop || { echo "$study: $failed of $runs runs failed"; exit 1; }
echo "$study: loop gain at held states, broken between OUT and INN (Tian's probe)"
print_states loop || exit 1

# probe Miller loop
run_deck miller || { echo "$study: $failed of $runs runs failed"; exit 1; }
echo "$study: Miller loop gain at held states, broken between OUT and Cm, outer loop open in ac"
print_states miller || exit 1

# report outcome
echo "$study: $failed of $runs runs failed"
[ "$failed" -eq 0 ]
