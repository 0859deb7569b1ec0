#!/usr/bin/env bash
# Netlist the xschem leaf cells: cells/NAME.sch -> build/cells/NAME.spice (one .subckt NAME).
# Usage: tools/netlist_cells.sh [NAME ...]     (no names: every cells/*.sch)
# Fails if xschem is missing or fails, if an output is missing or has no .subckt NAME line,
# if a symbol was not found (xschem then writes 'IS MISSING' and still exits 0),
# or if xschem had to name a net itself (netN: a device pin with no label on it).
set -euo pipefail

fail() { echo "netlist_cells: $*" >&2; exit 1; }

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
cd "$root"

[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2"
export PDK_ROOT
rcfile="$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc"
command -v xschem >/dev/null 2>&1 || fail "xschem not found on PATH"
[ -f "$rcfile" ] || fail "kit xschemrc not found: $rcfile"

names=()
if [ "$#" -gt 0 ]; then
    names=("$@")
else
    for f in cells/*.sch; do
        [ -e "$f" ] || fail "no schematics in cells/"
        names+=("$(basename "$f" .sch)")
    done
fi

# xschem keeps its user settings in $HOME/.xschem; with no HOME it gets a scratch one.
scratch_home=""
if [ -z "${HOME:-}" ]; then
    scratch_home="$(mktemp -d)"
    HOME="$scratch_home"
fi
export HOME
mkdir -p "$HOME/.xschem" build/cells
log="$(mktemp)"
trap 'rm -f "$log"; [ -z "$scratch_home" ] || rm -rf "$scratch_home"' EXIT

for name in "${names[@]}"; do
    sch="cells/$name.sch"
    out="build/cells/$name.spice"
    [ -f "$sch" ] || fail "no schematic $sch"
    rm -f "$out"
    status=0
    PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile "$rcfile" \
        --tcl 'set undo_type memory; set top_is_subckt 1' \
        -o build/cells "$sch" >"$log" 2>&1 || status=$?
    if [ "$status" -ne 0 ]; then
        cat "$log" >&2
        fail "xschem failed on $sch (exit $status; an unconnected pin also makes it fail)"
    fi
    [ -s "$out" ] || { cat "$log" >&2; fail "xschem wrote no $out"; }
    grep -Eiq "^\.subckt[[:space:]]+$name([[:space:]]|\$)" "$out" \
        || fail "$out has no '.subckt $name' line"
    grep -Eiq '^\.ends' "$out" || fail "$out has no .ends line"
    if grep -q 'IS MISSING' "$out"; then
        grep -n 'IS MISSING' "$out" >&2
        fail "$out lacks a device whose symbol xschem did not find"
    fi
    if grep -Eq '(^|[[:space:]])net[0-9]+([[:space:]]|$)' "$out"; then
        grep -En '(^|[[:space:]])net[0-9]+([[:space:]]|$)' "$out" >&2
        fail "$out has nets named by xschem (an unlabelled pin in $sch)"
    fi
    echo "netlist_cells: $out"
done
