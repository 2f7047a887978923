#!/usr/bin/env bash
# Decimator benches in Icarus
set -euo pipefail

bench=${1:?usage: benches/dec_sim.sh dec_bench or dec_reset}
work=${SIGNOFF_DIR:-build/dec/$bench}

case $bench in
  dec_bench)
    sources=(benches/dec_bench.sv rtl/sinc3.sv model/ansa_model.sv)
    figures=(failures words) ;;
  dec_reset)
    sources=(benches/dec_reset.sv rtl/sinc3.sv)
    figures=(unknown_outputs failures words) ;;
  *)
    echo "unknown bench $bench" >&2
    exit 2 ;;
esac

for source in "${sources[@]}"; do
  [ -f "$source" ] || { echo "missing $source" >&2; exit 1; }
done
mkdir -p "$work"

# Compile
echo "compiling $bench"
iverilog -g2012 -Wall -I benches -o "$work/$bench.vvp" -s "$bench" "${sources[@]}"

# Run
echo "running $bench"
vvp -n "$work/$bench.vvp" | tee "$work/$bench.log"

# Check that every figure was printed
for figure in "${figures[@]}"; do
  grep -Eq "^$figure = [0-9]+$" "$work/$bench.log" || { echo "no figure $figure" >&2; exit 1; }
done
