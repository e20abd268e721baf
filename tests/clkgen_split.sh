#!/bin/sh
# ---------------------------------------------------------------------------
# clkgen_split.sh -- netgen: leaf clock generator against the flat sheet
# ---------------------------------------------------------------------------
# Usage: sh tests/clkgen_split.sh FLAT_COMMIT SPLIT_COMMIT RECORD
# Both views are taken from git, so the record can be made again after the
# leaves have been resized.
set -eu
flat=$1
split=$2
record=$3
work=build/clkgen_split
leaves="clk_schmitt clk_edges det_sampler phase_toggle phase_xor gap_delay gate_driver pump_driver"
rc=$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc
setup=$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl

rm -rf $work
mkdir -p $work/flat $work/split $HOME/.xschem

# Views from git
git show $flat:cells/clkgen.sch > $work/flat/clkgen.sch
for leaf in $leaves; do
    git show $split:cells/$leaf.sch > $work/split/$leaf.sch
done
git show $split:spice/clkgen.spice > $work/split/top.spice

# Netlists
netlist() {
    xschem -n -s -q -x --rcfile $rc --tcl 'set top_is_subckt 1; set undo_type memory' \
        -o $1 -N $2.spice $1/$2.sch
    test -s $1/$2.spice || { echo "xschem wrote no netlist for $2"; exit 1; }
}
netlist $work/flat clkgen
for leaf in $leaves; do
    netlist $work/split $leaf
    cat $work/split/$leaf.spice >> $work/split/clkgen.spice
done
cat $work/split/top.spice >> $work/split/clkgen.spice

# Comparison
netgen -batch lvs "$work/flat/clkgen.spice clkgen" "$work/split/clkgen.spice clkgen" \
    $setup $work/compare.out > $work/netgen.log 2>&1
result=$(grep "^Final result" $work/compare.out || true)
{
    echo "Clock generator split"
    echo "Source: schematics from git, flat sheet cells/clkgen.sch of $flat against"
    echo "the eight leaf sheets and spice/clkgen.spice of $split."
    echo "Command: make clkgen-split ($(netgen -batch quit 2>/dev/null | grep -o 'Netgen [0-9.]*' | head -1), sky130A setup)"
    echo
    sed -n '/^Subcircuit summary/,/^Netlists match/p' $work/compare.out
    echo
    echo "$result"
} > $record
cat $record
case "$result" in
    *"match uniquely"*) exit 0 ;;
    *) echo "clkgen split: netlists differ, see $work/compare.out"; exit 1 ;;
esac
