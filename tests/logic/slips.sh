#!/usr/bin/env bash
# Logic bench against its slips
set -uo pipefail
cd "$(dirname "$0")/../.."

params=${1:?usage: tests/logic/slips.sh PARAMS}
bench=tests/logic/column_logic_tb.sv
model=model/column_model.sv
out=build/logic-slips

for file in "$params" "$bench" "$model" rtl/column_logic.sv; do
    [ -f "$file" ] || { echo "slips: $file is missing"; exit 1; }
done

# Run the bench on one copy of the RTL; prints how the run ended
run_bench() {
    local dir=$1
    if ! iverilog -g2012 -Wno-timescale -o "$dir/bench.vvp" "$bench" "$model" "$dir/rtl/column_logic.sv" \
        > "$dir/compile.log" 2>&1; then
        echo "compile-error"
        return
    fi
    # The bench bounds every row itself, so the timeout only guards against a hang
    timeout 600 vvp -n "$dir/bench.vvp" "+model_params=$params" > "$dir/run.log" 2>&1
    local status=$?
    local failures unknowns
    failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$dir/run.log" | tail -1)
    unknowns=$(sed -n 's/^reset_unknowns = \([0-9][0-9]*\)$/\1/p' "$dir/run.log" | tail -1)
    if [ $status -eq 124 ]; then
        echo "hung"
    elif [ $status -ne 0 ] && grep -q 'FATAL' "$dir/run.log"; then
        echo "fatal failures=${failures:-?} reset_unknowns=${unknowns:-?}"
    elif [ $status -ne 0 ]; then
        echo "crashed status=$status"
    elif [ -z "$failures" ] || [ -z "$unknowns" ]; then
        echo "unparsed"
    else
        echo "completed failures=$failures reset_unknowns=$unknowns"
    fi
}

# Check the clean RTL first, so that a failure below belongs to the slip
echo "slips: each patch in tests/logic/slips on a copy of the RTL in $out"
rm -rf "$out"
mkdir -p "$out/clean/rtl"
cp rtl/column_logic.sv "$out/clean/rtl/"
result=$(run_bench "$out/clean")
echo "slips: clean RTL: $result"
if [ "$result" != "completed failures=0 reset_unknowns=0" ]; then
    echo "slips: the bench does not pass on the clean RTL ($out/clean/run.log)"
    exit 1
fi

missed=0
count=0
for patch in tests/logic/slips/*.patch; do
    name=$(basename "$patch" .patch)
    dir=$out/$name
    count=$((count + 1))
    mkdir -p "$dir/rtl"
    cp rtl/column_logic.sv "$dir/rtl/"
    if ! patch -s -p1 -d "$dir" < "$patch"; then
        echo "slips: $name does not apply"
        missed=$((missed + 1))
        continue
    fi
    result=$(run_bench "$dir")
    case $result in
        fatal*)
            echo "slips: $name caught, the bench ended in \$fatal (${result#fatal })" ;;
        "completed failures=0 reset_unknowns=0")
            echo "slips: $name MISSED, the bench passed"
            missed=$((missed + 1)) ;;
        completed*)
            echo "slips: $name caught, ${result#completed }" ;;
        *)
            echo "slips: $name not judged, the bench $result ($dir)"
            missed=$((missed + 1)) ;;
    esac
done

[ $count -gt 0 ] || { echo "slips: no patch in tests/logic/slips"; exit 1; }
echo "slips: $((count - missed)) of $count caught"
[ $missed -eq 0 ]
