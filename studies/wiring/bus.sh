#!/bin/sh
# Extracted bus capacitance

set -u

# check set-up
if [ -z "${PDK_ROOT:-}" ]; then
    echo "bus: PDK_ROOT is not set, it must name the folder that holds sky130A" >&2
    exit 1
fi
rc="$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
if [ ! -f "$rc" ]; then
    echo "bus: no Magic set-up at $rc" >&2
    exit 1
fi
if ! command -v magic >/dev/null 2>&1; then
    echo "bus: magic is not on PATH" >&2
    exit 1
fi

# make scratch folder
work=$(mktemp -d "${TMPDIR:-/tmp}/bus.XXXXXX") || exit 1
trap 'rm -rf "$work"' EXIT
trap 'exit 130' INT TERM

# draw the buses, 100 um long: a lone line of each layer at its minimum width, one between two
# neighbours at minimum spacing, and two 12 um plates of met3 and met4, one with a MIM unit
cat > "$work/bus.tcl" <<'EOF'
crashbackups stop
drc off
snap internal
cellname create bus
load bus
proc line {layer label x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
    label $label c $layer
}
line metal2 m2_lone 0 0 100 0.14
line metal3 m3_lone 0 20 100 20.3
line metal2 m2_mid 0 40 100 40.14
line metal2 m2_above 0 40.28 100 40.42
line metal2 m2_below 0 39.72 100 39.86
line metal3 m3_mid 0 60 100 60.3
line metal3 m3_above 0 60.6 100 60.9
line metal3 m3_below 0 59.4 100 59.7
line metal3 mim_bot 0 80 12 92
box 1um 81um 11um 91um
paint mimcap
box 2um 82um 10um 90um
paint mimcc
line metal4 mim_top 0 80 12 92
line metal3 plate_bot 30 80 42 92
line metal4 plate_top 30 80 42 92
extract do local
ext2spice lvs
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract all
ext2spice -o bus.spice
quit -noprompt
EOF
echo "bus: extracting the test buses with Magic"
if ! (cd "$work" && magic -dnull -noconsole -rcfile "$rc" bus.tcl) > "$work/magic.log" 2>&1 || [ ! -s "$work/bus.spice" ]; then
    echo "bus: the extraction failed" >&2
    cat "$work/magic.log" >&2
    exit 1
fi

# sum every capacitor on each net, couplings counted as to ground
awk '
    /^C/ {
        value = $4
        unit = substr(value, length(value))
        if (unit != "f") { print "bus: unparsed capacitor line: " $0 > "/dev/stderr"; bad = 1; next }
        value = substr(value, 1, length(value) - 1) + 0
        total[$2] += value
        total[$3] += value
        if (($2 == "mim_bot" && $3 == "mim_top") || ($2 == "mim_top" && $3 == "mim_bot")) plates["mim"] = value
        if (($2 == "plate_bot" && $3 == "plate_top") || ($2 == "plate_top" && $3 == "plate_bot")) plates["bare"] = value
    }
    END {
        if (bad) exit 1
        split("m2_lone m3_lone m2_mid m3_mid", names, " ")
        for (i = 1; i <= 4; i++) {
            if (!(names[i] in total)) { print "bus: no capacitance on " names[i] > "/dev/stderr"; exit 1 }
            printf "    %-8s %.3f fF/um\n", names[i], total[names[i]] / 100
        }
        if (!("mim" in plates) || !("bare" in plates)) { print "bus: no plate coupling" > "/dev/stderr"; exit 1 }
        printf "    met3 to met4 over a 10 um MIM unit %.2f fF, without it %.2f fF\n", plates["mim"], plates["bare"]
    }
' "$work/bus.spice"
