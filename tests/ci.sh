#!/usr/bin/env bash
# ---------------------------------------------------------------------------------------------
# ci.sh    what make test runs, stage by stage against its budget
# ---------------------------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."
BUILD=${BUILD:-build}
CI_BUILD=$BUILD/ci           # the CI samples' build folder (make ci-samples), apart from the library's
# the CI configurations, as the Makefile lists them: from the plain netlists, then the extracted
read -r -a CI_CONFIGS <<< "${CI_CONFIGS:?make test passes CI_CONFIGS}"
read -r -a CI_EXT_CONFIGS <<< "${CI_EXT_CONFIGS:?make test passes CI_EXT_CONFIGS}"
ALL_CONFIGS=("${CI_CONFIGS[@]}" "${CI_EXT_CONFIGS[@]}")
PY=.venv/bin/python
mkdir -p "$CI_BUILD"
STAGES=$CI_BUILD/stages.tsv
: > "$STAGES"

# == Stages ===================================================================================

# A stage past its budget is printed and reported, not failed: time is no gate.
stage_start() { STAGE=$1; T0=$(date +%s); echo "=== stage $STAGE"; }
stage_end() {
  local seconds=$(( $(date +%s) - T0 ))
  local budget
  budget=$($PY -c "from orsac.report import STAGE_BUDGET_MIN as b; print(b['$STAGE'])")
  printf '%s\t%s\t%s\n' "$STAGE" "$seconds" "$budget" >> "$STAGES"
  local verdict="within its budget of $budget min"
  (( seconds > 60 * budget )) && verdict="PAST its budget of $budget min"
  echo "=== stage $STAGE: $seconds s, $verdict${1:+, $1}"
}
processes() {  # ngspice work recorded under the folders of $CI_BUILD given, in all and by run
  $PY - "$CI_BUILD" "$@" <<'PY'
import json, sys, pathlib
build, folders = pathlib.Path(sys.argv[1]), sys.argv[2:]
runs = {}
for folder in folders:
    found = sorted((build / folder).glob("*/*.json"))
    if not found:
        sys.exit(f"CI: no run summary under {build / folder}")
    runs |= {(folder, p.parent.name, p.stem): json.loads(p.read_text()) for p in found}
each = ", ".join(f"{cell}{' (extracted)' if folder.endswith('_ext') else ''} at {corner} "
                 f"{r['cpu_s']:.0f} s" for (folder, corner, cell), r in runs.items())
print(f"{sum(r['processes'] for r in runs.values())} ngspice processes, "
      f"{sum(r['cpu_s'] for r in runs.values()):.0f} s of their CPU ({each}), "
      f"{sum(r['measure_s'] for r in runs.values()):.0f} s measuring")
PY
}

stage_start install
make --no-print-directory venv
for tool in ngspice sta yosys signoff; do
  command -v "$tool" >/dev/null || { echo "CI: $tool is not on PATH; it is needed" >&2; exit 1; }
done
stage_end

stage_start unit-tests
make --no-print-directory unit DURATIONS="$CI_BUILD/unit-durations.txt"
stage_end

stage_start ci-samples
make --no-print-directory ci-samples BUILD="$BUILD"
char_work=$(processes char char_ext)
gate_work=$(processes gate gate_ext)
stage_end "characterisation: $char_work; unseen-points gate: $gate_work"

stage_start signoff
# the measured history spread is covered by each configuration's wider factors, and no factor
# stands without a measured reason
for cfg in "${ALL_CONFIGS[@]}"; do
  $PY -m orsac.cli wider --config "signoff/$cfg.toml" --build "$CI_BUILD"
done
# CI builds the CI samples only; the libraries are signed off after `make library` and
# `make library-ext`
make --no-print-directory signoff BUILD="$BUILD" CONFIGS="${ALL_CONFIGS[*]}"
stage_end

stage_start report
$PY -m orsac.cli report $(printf -- '--config signoff/%s.toml ' "${ALL_CONFIGS[@]}") \
  --build "$CI_BUILD" --out "$CI_BUILD/reports/ci_sample.md" \
  --stages "$STAGES" --durations "$CI_BUILD/unit-durations.txt"
cat "$CI_BUILD/reports/ci_sample.md"
stage_end
cat "$STAGES"

echo "=== signoff/pending"
cat signoff/pending
# an accuracy gate never stands on the pending list
if grep -v '^#' signoff/pending | grep -E -i '^[^ ]*(unseen|playback|timed_path|reference|:gate)' ; then
  echo "CI: an accuracy gate stands on signoff/pending; gates fail, they are never pending" >&2
  exit 1
fi
