#!/usr/bin/env bash
# Top-level netlist from xschem
set -eu

root=$(pwd)
pdk_root=${PDK_ROOT:-/opt/pdk}
rcfile=$pdk_root/sky130A/libs.tech/xschem/xschemrc
out_dir=$root/build/xschem
netlist=$out_dir/jars.spice

# check the inputs
if [ ! -f xschem/jars.sch ]; then
    echo "netlist: run from the project root, xschem/jars.sch not found" >&2
    exit 1
fi
if [ ! -f "$rcfile" ]; then
    echo "netlist: kit xschemrc not found at $rcfile" >&2
    exit 1
fi

# xschem can exit 1 and write nothing when HOME has no .xschem folder
mkdir -p "$HOME/.xschem" "$out_dir"
rm -f "$netlist"

# netlist jars.sch as a subcircuit
# The kit's xschemrc opens a TCP port for bespice, so it is cleared to let parallel runs start.
echo "netlist: xschem/jars.sch -> build/xschem/jars.spice"
xschem --rcfile "$rcfile" \
    --tcl "set undo_type memory; set top_is_subckt 1; set bespice_listen_port {}; append XSCHEM_LIBRARY_PATH :$root/xschem" \
    -n -s -q -x -r -o "$out_dir" -N jars.spice xschem/jars.sch \
    > "$out_dir/xschem.log" 2>&1 || {
    cat "$out_dir/xschem.log" >&2
    echo "netlist: xschem failed" >&2
    exit 1
}

# check the result
if [ ! -s "$netlist" ]; then
    cat "$out_dir/xschem.log" >&2
    echo "netlist: $netlist was not written" >&2
    exit 1
fi
missing=0
for line in '^\.subckt jars ' '^xclk ' '^xdbl ' '^xctl ' '^xcore ' '^xpg '; do
    if ! grep -q "$line" "$netlist"; then
        echo "netlist: no line matching '$line'" >&2
        missing=1
    fi
done
if grep -qiE '^\s*\.(include|lib|model)' "$netlist"; then
    echo "netlist: models or block files are pulled in" >&2
    missing=1
fi
if [ "$missing" -ne 0 ]; then
    exit 1
fi
echo "netlist: done, $(grep -c '^x' "$netlist") instances"
