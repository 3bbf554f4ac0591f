#!/bin/sh
# Icarus testbenches of the logic.
# Prints failures and unknown_outputs summed over every bench. The exit status is
# non-zero when a bench could not be compiled or run or printed no figures; with
# --strict (the test target) it is also non-zero when either figure is above 0.

set -u
strict=0
case "$#:${1:-}" in
  0:) ;;
  1:--strict) strict=1 ;;
  *) echo "logic-test: usage: sh logic/run_tests.sh [--strict]" >&2; exit 2 ;;
esac
KIT_CELLS=${KIT_CELLS:-$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell}
KIT_VERILOG=${KIT_VERILOG:-$KIT_CELLS/verilog/sg13g2_stdcell.v}
KIT_UDP=$(dirname "$KIT_VERILOG")/sg13g2_udp.v
BUILD=build/logic/sim
mkdir -p "$BUILD"

total_failures=0
total_unknown=0
broken=0

for bench in clockgen dac_driver output_logic; do
  for models in timed kit; do
    if [ "$models" = timed ]; then
      cells="-DTIMED_CELLS logic/sg13g2_timed.v"
    else
      cells="$KIT_UDP $KIT_VERILOG"
    fi
    image="$BUILD/tb_${bench}_$models.vvp"
    log="$BUILD/tb_${bench}_$models.log"

    # Compile the RTL with one set of cell models
    echo "logic-test: tb_$bench with $models cell models"
    if ! iverilog -g2012 -o "$image" -s "tb_$bench" $cells "rtl/$bench.sv" "logic/tb_$bench.sv" >"$log" 2>&1; then
      cat "$log"
      echo "logic-test: tb_$bench did not compile"
      broken=1
      continue
    fi

    # Run and collect the two figures
    vvp -N "$image" >>"$log" 2>&1
    status=$?
    # Icarus warns once for every edge-sensitive specify path of the kit
    grep -v 'sorry: ifnone with an edge-sensitive path' "$log" | sed 's/^/  /'
    failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log" | tail -n 1)
    unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$log" | tail -n 1)
    if [ -z "$failures" ] || [ -z "$unknown" ]; then
      echo "logic-test: tb_$bench printed no figures"
      broken=1
      continue
    fi
    if [ "$status" -ne 0 ] && [ "$failures" -eq 0 ] && [ "$unknown" -eq 0 ]; then
      echo "logic-test: tb_$bench stopped with status $status"
      broken=1
    fi
    total_failures=$((total_failures + failures))
    total_unknown=$((total_unknown + unknown))
  done
done

# Sum the figures, counting a bench that did not run as a failure
total_failures=$((total_failures + broken))
echo "failures = $total_failures"
echo "unknown_outputs = $total_unknown"
if [ "$broken" -ne 0 ]; then
  exit 1
fi
if [ "$strict" -eq 1 ]; then
  [ "$total_failures" -eq 0 ] && [ "$total_unknown" -eq 0 ]
fi
