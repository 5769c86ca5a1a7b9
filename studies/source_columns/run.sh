#!/bin/sh
set -eu

root=$(cd "${1:?usage: run.sh PROJECT_ROOT}" && pwd)
here=$(cd "$(dirname "$0")" && pwd)
: "${PDK_ROOT:?PDK_ROOT must point at the folder that holds sky130A}"
python=${PYTHON:-python3}
work=$(mktemp -d /tmp/source_columns.XXXXXX)
echo "run folder: $work" >&2

fail() {
    echo "run.sh: $*" >&2
    exit 1
}

# the HARLO cell as signoff extracts it, from the GDS that make built
(cd "$root" && signoff extract signoff/harlo.toml harlo_nfet_w20_l4_nf4 > "$work/extract.log" 2>&1) \
    || fail "signoff extract failed, see $work/extract.log"
cp "$root/build/extracted/harlo_nfet_w20_l4_nf4.spice" "$work/"
cp "$PDK_ROOT/sky130A/libs.tech/combined/spinit" "$work/.spiceinit"

# kit device drawn by the kit's generator and extracted with extresist
(cd "$work" && magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
    "$here/kit_nfet.tcl" > magic.log 2>&1) || fail "magic failed, see $work/magic.log"
grep -q "SCRIPT FINISHED" "$work/magic.log" || fail "magic script stopped, see $work/magic.log"

# source terminal resistances and the tied copy
"$python" "$here/source_terminals.py" resistance "$work/harlo_nfet_w20_l4_nf4.spice" harlo > "$work/figures"
"$python" "$here/source_terminals.py" resistance "$work/kit_nfet_drawn.spice" kit_drawn >> "$work/figures"
"$python" "$here/source_terminals.py" resistance "$work/kit_nfet_gds.spice" kit_gds >> "$work/figures"
"$python" "$here/source_terminals.py" tie "$work/harlo_nfet_w20_l4_nf4.spice" "$work/harlo_nfet_w20_l4_nf4_tied.spice"

# drive at tt
sed -e "s|^\.lib /opt/pdk/|.lib $PDK_ROOT/|" \
    -e "s|^\.include \([^/].*\)|.include $work/\1|" "$here/tie.sp" > "$work/tie.sp"
(cd "$work" && ngspice -b tie.sp > ngspice.log 2>&1) || fail "ngspice failed, see $work/ngspice.log"
grep -E '^[a-z_]+ = ' "$work/ngspice.log" >> "$work/figures" || true

for name in 'harlo_x[0-9]+_outer_source_ohm' 'harlo_x[0-9]+_inner_source_ohm' \
        'kit_drawn_x[0-9]+_outer_source_ohm' 'kit_drawn_x[0-9]+_inner_source_ohm' \
        'kit_gds_x[0-9]+_outer_source_ohm' 'kit_gds_x[0-9]+_inner_source_ohm' \
        id_kit_ma ratio_extracted ratio_tied ratio_kit_layout; do
    grep -Eq "^$name = -?[0-9.]+(e[-+]?[0-9]+)?\$" "$work/figures" || fail "no figure $name, see $work"
done
cat "$work/figures"
