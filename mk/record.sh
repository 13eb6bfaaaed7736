#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# record.sh      write a run record for doc/runs
# ------------------------------------------------------------------------------
set -uo pipefail

usage() {
    echo "usage: record.sh head FILE TARGET TITLE TEXT" >&2
    echo "       record.sh note FILE HEADING TEXT" >&2
    echo "       record.sh run FILE HEADING OUT -- COMMAND..." >&2
    echo "       record.sh logs FILE HEADING FOLDER NAME" >&2
    exit 2
}

[ $# -ge 1 ] || usage
mode=$1
shift

case "$mode" in

# title, what the record is, and where it came from
head)
    [ $# -eq 4 ] || usage
    file=$1 target=$2 title=$3 text=$4
    commit=$(git rev-parse --short HEAD 2>/dev/null || echo "unknown")
    # doc/ holds the records and the datasheet, which no simulation reads
    changes=$(git status --porcelain --untracked-files=no -- . ':(exclude)doc' 2>/dev/null | wc -l)
    [ "$changes" -eq 0 ] || commit="$commit with uncommitted changes"
    {
        echo "# $title"
        echo
        echo "$text"
        echo
        echo "Written by \`make $target\` (mk/record.sh) on $(date -u '+%F %H:%M') UTC, commit $commit."
        echo "Generated file: edit the make target, not this file."
    } > "$file"
    ;;

# a section of plain text
note)
    [ $# -eq 3 ] || usage
    printf '\n## %s\n\n%s\n' "$2" "$3" >> "$1"
    ;;

# a command, its whole output and signoff's table of rows
run)
    [ $# -ge 5 ] && [ "$4" = "--" ] || usage
    file=$1 heading=$2 out=$3
    shift 4
    mkdir -p "$(dirname "$out")"
    start=$(date -u '+%F %H:%M')
    "$@" > "$out.log" 2>&1
    status=$?
    {
        echo
        echo "## $heading"
        echo
        echo "Command \`$*\`, started $start UTC, exit status $status."
        echo
        echo '```text'
        cat "$out.log"
        echo '```'
        # A table of a header and its rule only means the run judged no rows.
        if [ -f "$out/spec/table.md" ]; then
            echo
            if [ "$(grep -c '^|' "$out/spec/table.md")" -gt 2 ]; then
                echo "Table of rows written by the same run (spec/table.md):"
                echo
                cat "$out/spec/table.md"
            else
                echo "The run judged no rows: its spec/table.md holds only the header."
            fi
        fi
    } >> "$file"
    exit $status
    ;;

# one log of every run folder below FOLDER, such as each sample's post.log
logs)
    [ $# -eq 4 ] || usage
    file=$1 heading=$2 folder=$3 name=$4
    status=0
    printf '\n## %s\n' "$heading" >> "$file"
    runs=$(find "$folder" -mindepth 1 -maxdepth 1 -type d -printf '%f\n' 2>/dev/null | sort -V)
    if [ -z "$runs" ]; then
        printf '\nNo run folders under %s.\n' "$folder" >> "$file"
        exit 1
    fi
    for run in $runs; do
        printf '\n%s, %s:\n\n' "$run" "$name" >> "$file"
        if [ -f "$folder/$run/$name" ]; then
            { echo '```text'; cat "$folder/$run/$name"; echo '```'; } >> "$file"
        else
            echo "missing" >> "$file"
            status=1
        fi
    done
    exit $status
    ;;

*)
    usage
    ;;
esac
