#!/usr/bin/env bash
# ==========================================================================
# fresh_clone.sh  Dry runs of the later targets on a fresh clone
# ==========================================================================

set -euo pipefail

usage="usage: tests/fresh_clone.sh
       tests/fresh_clone.sh judge calibrate|verify FILE   (the lines of one dry run)"

# Constraint arcs of the package in the current folder
package_arcs() {
    tclsh <<'EOF'
lappend auto_path tcl
package require imarga
set arcs {}
foreach template [dict keys $::imarga::constraint::arcs] {
    lappend arcs {*}[::imarga::constraint::arcs $template]
}
puts [join [lsort -unique $arcs] |]
EOF
}

# Stage names of make characterise, with every constraint arc
characterise_stage_names() {
    local arcs
    arcs=$(package_arcs)
    if [[ -z $arcs ]]; then
        echo "fresh_clone: the arcs table of tcl/imarga/constraint.tcl names no arc" >&2
        exit 1
    fi
    characterise_stages="^(timing|leakage|unseen[[:alnum:]_]*|point_[[:alnum:]_]+|$arcs)\$"
}

# Earlier target of a dry-run line's job
stage_pattern='bin/imarga stage ([[:alnum:]_]+)'
check_pattern='bin/imarga check ([[:alnum:]_]+)'
report_pattern='bin/imarga report ([[:alnum:]_]+)'
command_pattern='bin/imarga (liberty|misses|pending|probe)( |$)'
signoff_pattern='(^|[^[:alnum:]_/])signoff run( |$)'
calibrate_stages='^(montecarlo_[[:alnum:]_]+|spread|calibration_[[:alnum:]_]+|heldout_[[:alnum:]_]+)$'

earlier_job() {
    local line=$1 target=$2 name
    if [[ $line =~ $stage_pattern ]]; then
        name=${BASH_REMATCH[1]}
        if [[ $name =~ $characterise_stages ]]; then
            echo "characterise"
        elif [[ $target == verify && $name =~ $calibrate_stages ]]; then
            echo "calibrate"
        fi
        return 0
    fi

    # The spread and calibration checks belong to make calibrate, every
    # other check to make characterise.
    if [[ $line =~ $check_pattern ]]; then
        case ${BASH_REMATCH[1]} in
            spread|calibration) if [[ $target == verify ]]; then echo "calibrate"; fi ;;
            *)                  echo "characterise" ;;
        esac
        return 0
    fi
    if [[ $line =~ $report_pattern ]]; then
        case ${BASH_REMATCH[1]} in
            governing|accuracy|constraints) echo "characterise" ;;
            spreads|calibration)            if [[ $target == verify ]]; then echo "calibrate"; fi ;;
        esac
        return 0
    fi
    if [[ $line =~ $command_pattern || $line =~ $signoff_pattern ]]; then
        echo "characterise"
    fi
    return 0
}

# Prints every line of a dry run that runs a job of an earlier target and
# fails when there is one, or when the dry run lists nothing
judge() {
    local target=$1 label=$2 file=$3 line earlier found=0
    if [[ ! -s $file ]] || ! grep -q . "$file"; then
        echo "fresh_clone: $label listed nothing to judge"
        return 1
    fi
    while IFS= read -r line || [[ -n $line ]]; do
        earlier=$(earlier_job "$line" "$target")
        if [[ -n $earlier ]]; then
            echo "fresh_clone: $label lists a job of make $earlier: $line"
            found=1
        fi
    done < "$file"
    if [[ $found -ne 0 ]]; then
        return 1
    fi
    echo "fresh_clone: $label: $(grep -c . "$file") lines, no job of an earlier target"
}

# Judge one file of dry-run lines with the arcs of this project
if [[ $# -gt 0 ]]; then
    if [[ $# -ne 3 || $1 != judge || ! $2 =~ ^(calibrate|verify)$ ]]; then
        echo "$usage" >&2
        exit 2
    fi
    file=$(realpath -e -- "$3") || { echo "fresh_clone: $3 is missing" >&2; exit 1; }
    cd "$(dirname "$0")/.."
    characterise_stage_names
    judge "$2" "$3" "$file"
    exit
fi

# Fresh clone of the committed HEAD
cd "$(dirname "$0")/.."
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
git clone -q "$PWD" "$scratch/imarga"
cd "$scratch/imarga"
commit=$(git rev-parse --short HEAD)

characterise_stage_names

# Dry runs of every kit
# KIT=NAME only narrows the same rules to one kit, so its jobs are a part
# of those of the plain run, which alone is judged.
# A make -n that exits non-zero fails the check: make could not compute
# the jobs, so none of them was judged. make -n runs every recipe line
# that holds $(MAKE), so a sub-make that fails counts the same way. A
# recipe line that would fail when run, such as verify's false, is only
# listed by make -n and is judged like any other line.
failed=0
for target in calibrate verify; do
    label="make -n $target at $commit"
    output=$scratch/dry_run.txt
    status=0
    make -n "$target" > "$output" 2>&1 || status=$?
    if [[ $status -ne 0 ]]; then
        echo "fresh_clone: $label exited $status, so its jobs cannot be judged:"
        tail -n 20 "$output" | sed 's/^/  /'
        failed=1
        continue
    fi
    judge "$target" "$label" "$output" || failed=1
done
exit $failed
