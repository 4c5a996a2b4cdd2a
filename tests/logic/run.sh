#!/usr/bin/env bash
# Compiles and runs the sequencer bench from the project root, printing its two figures.
set -u
out=build/logic
mkdir -p "$out"

iverilog -g2012 -Wall -o "$out/sar_logic_tb.vvp" -s sar_logic_tb \
    rtl/sar_logic.sv tests/logic/sar_logic_tb.sv || exit 1

for run in conversions unknown; do
    vvp -n "$out/sar_logic_tb.vvp" +run=$run +log="$out/$run.log" \
        +schedule=tests/cases/sequencer_schedule.txt > "$out/$run.out" 2>&1 || {
        cat "$out/$run.out" >&2
        exit 1
    }
done

failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/conversions.out")
unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$out/unknown.out")
if [ -z "$failures" ] || [ -z "$unknown" ]; then
    echo "logic bench: a run ended without its figure, see $out/*.out" >&2
    exit 1
fi

echo "failures = $failures"
echo "unknown_outputs = $unknown"
[ "$failures" -eq 0 ] || echo "logic bench: first failures are in $out/conversions.log" >&2
exit 0
