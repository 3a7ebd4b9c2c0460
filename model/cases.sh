#!/usr/bin/env bash
# ==========================================================================
#  cases.sh  Model cases in both simulators, one line each
# ==========================================================================

set -u

# Counts
cases=0
unexpected=0

# ------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------

verdict() {  # simulator, case, 1 if as it must be, detail
  cases=$((cases + 1))
  local word=ok
  if [ "$3" != 1 ]; then
    word=UNEXPECTED
    unexpected=$((unexpected + 1))
  fi
  printf '%-10s %-40s %-11s %s\n' "$1" "$2" "$word" "$4"
}

# Run a binary in its simulator's build folder, output to a log; sets status
run() {  # simulator, log, binary, arguments...
  local simulator=$1 log=$2 binary=$3
  shift 3
  if [ "$simulator" = icarus ]; then
    (cd "$BUILD/icarus" && vvp -n "$binary" "$@") > "$log" 2>&1
  else
    (cd "$BUILD/verilator" && "$binary" "$@") > "$log" 2>&1
  fi
  status=$?
}

figures() {  # log
  grep -E '^(gain_db|nf_db|ip1db_dbm) = ' "$1" | tr '\n' ' ' | sed 's/ $//'
}

# A run that must fail: non-zero exit, no PASS, and the expected words
must_fail() {  # simulator, case, log, words
  if [ "$status" -ne 0 ] && ! grep -q ': PASS$' "$3" && grep -qF -- "$4" "$3"; then
    verdict "$1" "$2" 1 "failed with: $4"
  else
    verdict "$1" "$2" 0 "exit $status, '$4' $(grep -qF -- "$4" "$3" && echo found || echo 'not found') (log $3)"
  fi
}

# ------------------------------------------------------------------------
#  Cases
# ------------------------------------------------------------------------
for simulator in icarus verilator; do
  # Logs and binaries
  logs="$BUILD/$simulator/logs"
  mkdir -p "$logs"
  if [ "$simulator" = icarus ]; then
    measure="$BUILD/icarus/measure_tb.vvp"
    testbench="$BUILD/icarus/sagrin_lna_tb.vvp"
  else
    measure="$BUILD/verilator/measure_tb/measure_tb"
    testbench="$BUILD/verilator/sagrin_lna_tb/sagrin_lna_tb"
  fi

  # Measurement tests
  run "$simulator" "$logs/measure_tb.log" "$measure"
  if [ "$status" -eq 0 ] && grep -qx 'measure_tb: PASS' "$logs/measure_tb.log"; then
    verdict "$simulator" "measurement tests" 1 "$(grep -E '^measure_tb: [0-9]+ cases' "$logs/measure_tb.log" | cut -d' ' -f2-)"
  else
    verdict "$simulator" "measurement tests" 0 "exit $status (log $logs/measure_tb.log)"
  fi
  grep -E '^measure_tb: (miss|FAIL) ' "$logs/measure_tb.log"

  # Tables that must pass
  for table in $TABLES; do
    name=$(basename "$table")
    log="$logs/$name.log"
    run "$simulator" "$log" "$testbench" "+sagrin_params=$table"
    if [ "$status" -eq 0 ] && grep -qx 'sagrin_lna_tb: PASS' "$log" \
       && [ "$(grep -cE '^(gain_db|nf_db|ip1db_dbm) = ' "$log")" -eq 3 ]; then
      verdict "$simulator" "$name" 1 "$(figures "$log")"
    else
      verdict "$simulator" "$name" 0 "exit $status (log $log)"
    fi
  done

  # Tables that must fail
  for table in $GARBLED; do
    name=$(basename "$table")
    words=$(sed -n 's/^# fails with: //p' "$table" | head -n 1)
    if [ -z "$words" ]; then
      verdict "$simulator" "$name" 0 "no '# fails with:' line in the case"
      continue
    fi
    run "$simulator" "$logs/$name.log" "$testbench" "+sagrin_params=$table"
    must_fail "$simulator" "$name" "$logs/$name.log" "$words"
  done

  # Missing table
  run "$simulator" "$logs/missing.log" "$testbench" "+sagrin_params=$MISSING"
  must_fail "$simulator" "missing table" "$logs/missing.log" "cannot open parameter table"

  # Verdict, model against another table
  run "$simulator" "$logs/typical_against_weak.log" "$testbench" "+sagrin_params=$TYPICAL" "+sagrin_expect=$WEAK"
  must_fail "$simulator" "typical model against weak table" "$logs/typical_against_weak.log" \
    "missed: gain_db nf_db ip1db_dbm"
  run "$simulator" "$logs/weak_against_typical.log" "$testbench" "+sagrin_params=$WEAK" "+sagrin_expect=$TYPICAL"
  must_fail "$simulator" "weak model against typical table" "$logs/weak_against_typical.log" \
    "missed: gain_db nf_db ip1db_dbm"
  run "$simulator" "$logs/typical_against_100ohm.log" "$testbench" "+sagrin_params=$TYPICAL" "+sagrin_expect=$TYPICAL_100"
  must_fail "$simulator" "50 ohm model against 100 ohm table" "$logs/typical_against_100ohm.log" \
    "the model's table refers to 50.0 ohm, the expected one to 100.0 ohm"
done

# ------------------------------------------------------------------------
#  Same draws in both simulators
# ------------------------------------------------------------------------
for table in $TABLES; do
  name=$(basename "$table")
  icarus=$(figures "$BUILD/icarus/logs/$name.log" 2>/dev/null)
  verilator=$(figures "$BUILD/verilator/logs/$name.log" 2>/dev/null)
  if [ -n "$icarus" ] && [ "$icarus" = "$verilator" ]; then
    verdict both "$name" 1 "same figures"
  else
    verdict both "$name" 0 "icarus '$icarus', verilator '$verilator'"
  fi
done

echo "model: $cases cases, $unexpected unexpected"
[ "$unexpected" -eq 0 ]
