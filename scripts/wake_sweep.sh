#!/usr/bin/env bash
# Wake of the transistor circuit at every alpha code over the three corners.
# Writes one deck a code and a configuration into build/wake_sweep, runs them,
# prints one line a code and corner, and writes the datasheet's settling table
# doc/settling.rst. The decks are generated here and not kept.
set -euo pipefail
cd "$(dirname "$0")/.."

out=build/wake_sweep
mkdir -p "$out"
config=$out/sweep.toml
sed -n '1,/^\[\[bench\]\]/p' signoff/schkomp.toml | sed '$d' > "$config"
for code in $(seq 1 11); do
  cat > "$out/wake_code$code.sp" <<DECK
wake sweep at code $code
.param code=$code
.param tramp=20n toff=3u ton=4u tstop=7u tmax=0.5n
.include spice/schkomp.spice
.include benches/wake_common.inc
.end
DECK
  printf '\n[[bench]]\nname = "wake_code%s"\ndeck = "%s/wake_code%s.sp"\n' "$code" "$out" "$code" >> "$config"
done

seq 1 11 | xargs -P "${JOBS:-3}" -I{} sh -c \
  "signoff sim $config wake_code{} --corner tt,slow_cold,fast_hot -j 3 > $out/code{}.log 2>&1 || echo 'code {} failed' >&2"
for code in $(seq 1 11); do
  grep -h "^wake_code$code " "$out/code$code.log" | sed 's/: final_b.*wake_a_ns/: wake_a_ns/'
done | tee "$out/summary.txt"
python3 scripts/wake_table.py "$out" doc/settling.rst
