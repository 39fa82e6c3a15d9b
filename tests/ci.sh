#!/usr/bin/env bash
# What `make test` runs (and so CI): each stage prints its time and its ngspice processes.
set -euo pipefail
cd "$(dirname "$0")/.."
BUILD=${BUILD:-build}
CI_BUILD=$BUILD/ci           # the CI sample's own build folder (make ci-sample), apart from the library's
mkdir -p "$CI_BUILD"
PY=.venv/bin/python

stage_start() { STAGE=$1; T0=$(date +%s); echo "=== stage $STAGE"; }
stage_end() { echo "=== stage $STAGE: $(( $(date +%s) - T0 )) s${1:+, $1}"; }
processes() {  # ngspice processes recorded by the run summaries under $CI_BUILD/$1
  $PY - "$CI_BUILD" "$1" <<'PY'
import json, sys, pathlib
root = pathlib.Path(sys.argv[1]) / sys.argv[2]
n = sum(json.loads(p.read_text()).get("processes", 0) for p in root.glob("*/*.json"))
print(n)
PY
}

stage_start install
make --no-print-directory venv
for tool in ngspice sta yosys signoff; do
  command -v "$tool" >/dev/null || { echo "CI: $tool is not on PATH; it is needed" >&2; exit 1; }
done
stage_end

stage_start unit-tests
make --no-print-directory unit
stage_end

stage_start ci-sample
make --no-print-directory ci-sample BUILD="$BUILD"
stage_end "$(processes char) ngspice processes in characterisation, $(processes gate) in the unseen-points gate"

stage_start history-spread
# the measured history spread is covered by signoff's wider factors, and no factor stands
# without a measured reason
$PY -m orsac.cli wider --config signoff/ci_sample.toml --build "$CI_BUILD"
stage_end

stage_start signoff
# CI builds the CI sample only; the library (hd_adders) is signed off after `make library`
make --no-print-directory signoff BUILD="$BUILD" CONFIGS=ci_sample
stage_end

stage_start report
$PY -m orsac.cli report --config signoff/ci_sample.toml --build "$CI_BUILD" --out "$CI_BUILD/reports/ci_sample.md"
cat "$CI_BUILD/reports/ci_sample.md"
stage_end

echo "=== signoff/pending"
cat signoff/pending
# an accuracy gate never stands on the pending list
if grep -v '^#' signoff/pending | grep -E -i '^[^ ]*(unseen|playback|timed_path|reference|:gate)' ; then
  echo "CI: an accuracy gate stands on signoff/pending; gates fail, they are never pending" >&2
  exit 1
fi
