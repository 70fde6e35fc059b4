#!/usr/bin/env bash
# The per-cell test suite of `make test`: sign-off, pairs, match, GDS-vs-mag, committed LEF, schematic
# function, and the damaged copies that each check must catch. One line per check, then "N passed, N failed".
# usage: flow/test_cells.sh CELL...        (JOBS=parallel cells, default nproc)
set -u
BIN=${BIN:-target/release/armorflop}
JOBS=${JOBS:-$(nproc)}
LOG=build/test
mkdir -p "$LOG"

one_cell() {   # runs every check of one cell; writes $LOG/NAME.res lines "PASS|FAIL NAME check detail"
    local c=$1 out=$LOG/$1.res
    rm -rf "$LOG/$c".* "build/damage/$c"
    : > "$out"
    res() { echo "$1 $c $2${3:+ ($3)}" >> "$out"; }
    if flow/signoff.sh "$c" > "$LOG/$c.signoff" 2>&1; then res PASS signoff; else res FAIL signoff "see $LOG/$c.signoff"; fi
    grep -E "^$c (drc|lvs|devices|pex)" "$LOG/$c.signoff" | while read -r _ chk val verdict; do
        [[ $verdict == PASS ]] && res PASS "$chk" "$val" || res FAIL "$chk" "$val"
    done
    if $BIN pairs "build/$c.mag" > "$LOG/$c.pairs" 2>&1; then res PASS pairs; else res FAIL pairs "see $LOG/$c.pairs"; fi
    if $BIN match "build/$c.mag" > "$LOG/$c.match" 2>&1; then res PASS match; else res FAIL match "see $LOG/$c.match"; fi
    if flow/gds_vs_mag.sh "$c" > "$LOG/$c.xor" 2>&1; then res PASS gds_vs_mag; else res FAIL gds_vs_mag "see $LOG/$c.xor"; fi
    if flow/lef_check.sh "$c" > "$LOG/$c.lefcheck" 2>&1; then res PASS lef_openroad; else res FAIL lef_openroad "see $LOG/$c.lefcheck"; fi
    if cmp -s "build/$c.lef" "lef/$c.lef"; then res PASS lef_committed; else res FAIL lef_committed "build/$c.lef differs from lef/$c.lef: run make views"; fi
    if python3 char/func_sim.py "$c" > "$LOG/$c.func" 2>&1; then res PASS function_tt; else res FAIL function_tt "see $LOG/$c.func"; fi
    # damaged copies: each must be caught by the named check
    for mode in spacing contact pair; do
        local d=build/damage/$c/$mode
        mkdir -p "$d"
        local extra=""
        [[ $mode == pair ]] && extra="pairs/$c.pairs"
        if [[ $mode == pair ]] && ! grep -qE '^[[:space:]]*[A-Za-z]' "pairs/$c.pairs"; then continue; fi
        python3 flow/damage.py "$mode" "$c" build "$d" $extra > "$LOG/$c.damage_$mode" 2>&1
        local rc=$?
        if [[ $rc -eq 3 ]]; then continue; fi
        if [[ $rc -ne 0 ]] || ! $BIN emit "$d/$c" >> "$LOG/$c.damage_$mode" 2>&1; then res FAIL "damage_$mode" "could not make the copy"; continue; fi
        local what
        what=$(head -1 "$LOG/$c.damage_$mode")
        case $mode in
            spacing) BUILD=$d flow/signoff.sh "$c" > "$d/$c.signoff" 2>&1
                     if grep -qE "^$c drc_(magic|klayout)_taps [1-9][0-9]* FAIL" "$d/$c.signoff"; then res PASS damage_spacing "caught by DRC: $what"; else res FAIL damage_spacing "DRC missed: $what"; fi ;;
            contact) BUILD=$d flow/signoff.sh "$c" > "$d/$c.signoff" 2>&1
                     if grep -qE "^$c lvs .* FAIL" "$d/$c.signoff"; then res PASS damage_contact "caught by LVS: $what"; else res FAIL damage_contact "LVS missed: $what"; fi ;;
            pair)    if $BIN pairs "$d/$c.mag" --pairs "pairs/$c.pairs" > "$d/$c.pairs" 2>&1; then res FAIL damage_pair "pairs missed: $what"; else res PASS damage_pair "caught by pairs: $what"; fi ;;
        esac
    done
}
export -f one_cell
export BIN LOG
printf '%s\n' "$@" | xargs -P "$JOBS" -I{} bash -c 'one_cell {}'
# no cell of ours equals a kit cell of the same width (XOR of diff, poly, li1, met1), with a negative control
mkdir -p build/xorctl
{
    if klayout -b -r flow/xor_kit.py -rd cells="$*" -rd build=build > "$LOG/xor_kit.log" 2>&1; then
        echo "PASS library xor_kit ($(grep -c 'kit cells of that width' "$LOG/xor_kit.log") cells against the kit: none equal)"
    else
        echo "FAIL library xor_kit (see $LOG/xor_kit.log)"
    fi
    klayout -b -r flow/kit_copy.py -rd out=build/xorctl/ctl.gds > /dev/null 2>&1
    if klayout -b -r flow/xor_kit.py -rd cells=ctl -rd build=build/xorctl > "$LOG/xor_kit_ctl.log" 2>&1; then
        echo "FAIL library xor_kit_control (a copy of a kit cell was not found equal)"
    else
        echo "PASS library xor_kit_control (a copy of kit inv_1 is reported: $(grep -o 'EQUAL to .*' "$LOG/xor_kit_ctl.log"))"
    fi
} > "$LOG/library.res"
pass=0; fail=0
while read -r line; do
    echo "$line"
    case $line in PASS*) pass=$((pass + 1)) ;; *) fail=$((fail + 1)) ;; esac
done < "$LOG/library.res"
for c in "$@"; do
    if [[ ! -s $LOG/$c.res ]]; then echo "FAIL $c (no result)"; fail=$((fail + 1)); continue; fi
    while read -r line; do
        echo "$line"
        case $line in PASS*) pass=$((pass + 1)) ;; *) fail=$((fail + 1)) ;; esac
    done < "$LOG/$c.res"
done
echo "cells: $pass passed, $fail failed"
[[ $fail -eq 0 ]]
