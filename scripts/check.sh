#!/usr/bin/env bash
# make check: tests, fresh characterisation, sign-off of both libraries and the pending list
set -euo pipefail

step() {
    local name=$1
    shift
    local start=$SECONDS
    echo "== $name"
    "$@"
    echo "== $name: $((SECONDS - start)) s"
}

step "cargo test" cargo test --release
step "olva cases check" target/release/olva cases check
step "characterise" make --no-print-directory lib

# Run sign-off whole on each library; the last line of each run is its verdict
status=0
for config in signoff/olva_1v8.toml signoff/olva_5v0.toml; do
    step "signoff run $config" signoff run "$config" || status=$?
done

echo "== signoff/pending"
cat signoff/pending
step "olva pending" target/release/olva pending signoff/pending

if [ "$status" -ne 0 ]; then
    echo "signoff run failed with status $status"
    exit "$status"
fi
