#!/bin/sh
# Build a d_cosim library with Verilator
# usage: build_cosim.sh NAME SOURCE...   (the top module is NAME)
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out="$root/build/cosim"
name=$1
shift

# Stage the sources as one .v file, because vlnggen names the library after it
echo "build_cosim: staging $* as build/cosim/$name.v"
mkdir -p "$out"
rm -rf "$out/$name.so" "$out/${name}_obj_dir"
for source in "$@"; do
  cat "$root/$source"
done > "$out/$name.v"

# Run Verilator through ngspice's vlnggen script
echo "build_cosim: running ngspice vlnggen (log in build/cosim/$name.log)"
cd "$out"
if ! ngspice vlnggen "$name.v" > "$name.log" 2>&1; then
  echo "build_cosim: vlnggen failed" >&2
  tail -n 20 "$name.log" >&2
  exit 1
fi

# Check the result, because vlnggen can end with status 0 after a failed step
if [ ! -s "$name.so" ]; then
  echo "build_cosim: build/cosim/$name.so was not produced" >&2
  tail -n 20 "$name.log" >&2
  exit 1
fi
echo "build_cosim: built build/cosim/$name.so"
