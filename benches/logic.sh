#!/bin/bash
# Logic bench: controller around the loop model, and the reset test
set -u -o pipefail
cd "$(dirname "$0")/.."

params_dir=${ROAVEL_LOGIC_PARAMS:-tests/cases}
status=0

# Build the model with its Verilated controller
echo "logic: building the model"
if ! make --no-print-directory -j2 model >&2; then
    echo "logic: the model did not build" >&2
    exit 1
fi

# Run the cases around the model
echo "logic: running the cases with the parameter sets in $params_dir"
cases=$(build/model/roavel_model logic --params-dir "$params_dir")
code=$?
echo "$cases"
if [ $code -ne 0 ]; then
    echo "logic: the model exited with $code" >&2
    status=1
fi
if ! grep -Eq '^failures = [0-9]+$' <<<"$cases"; then
    echo "logic: no failures figure from the model" >&2
    status=1
fi

# Run the reset test in Icarus and pass its figure through
echo "logic: running the reset test"
reset=$(make --no-print-directory reset-test 2>&1)
code=$?
echo "$reset" | grep -v '^reset_unknown_outputs = ' >&2
line=$(grep -E '^reset_unknown_outputs = [0-9]+$' <<<"$reset")
if [ $code -ne 0 ]; then
    echo "logic: make reset-test exited with $code" >&2
    status=1
fi
if [ -z "$line" ]; then
    echo "logic: make reset-test printed no reset_unknown_outputs line" >&2
    status=1
else
    echo "$line"
fi
exit $status
