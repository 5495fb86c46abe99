#!/bin/bash
# two decks, so that the prescaler sweep does not carry the swallow counters
set -euo pipefail
root=$(pwd)
cd "$SIGNOFF_DIR"

for part in prescaler ratio; do
  deck="$root/benches/divider_$part.sp"
  {
    head -n 1 "$deck"
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".include \"$SIGNOFF_NETLIST\""
    echo ".include \"$root/design/swallow.spice\""
    echo ".include \"$root/design/divider.spice\""
    tail -n +2 "$deck" | sed "s|\$ROOT|$root|g"
  } > "$part.sp"
  ngspice -b "$part.sp" > "$part.log" 2>&1 || { echo "ngspice exited with an error on $part.sp" >&2; exit 1; }

  # a point that fails its measure is expected, anything else voids the run
  if ! grep -q "^${part}_sweep_done = 1" "$part.log"; then
    echo "$part.sp did not finish, see $SIGNOFF_DIR/$part.log" >&2
    exit 1
  fi
  if ! grep -q "^${part}_aborted_runs = 0$" "$part.log"; then
    echo "a transient of $part.sp aborted twice, see $SIGNOFF_DIR/$part.log" >&2
    exit 1
  fi
  if grep -E "^(Error|ERROR|Fatal)" "$part.log" | grep -v "^Error: measure " | grep -q .; then
    grep -E "^(Error|ERROR|Fatal)" "$part.log" | grep -v "^Error: measure " | head -3 >&2
    exit 1
  fi

  grep -E "^(div[45]_(fmax|fmin)_ghz|div[45]_power_uw|div4_power_ratio|ratio_errors|div_clk_high_ps|div_clk_delay_ps_n[0-9]+|prescaler_points|ratios_run) = " "$part.log"
done

# peak device voltage over both decks' runs
python3 "$root/benches/measure/stress.py" report --folder "$SIGNOFF_DIR" --prefix prescaler --prefix ratio \
  presc45 swallow_dff swallow_inv1 swallow_inv2 swallow_inv4 swallow_nand2 swallow_nand3 swallow_aoi22 \
  swallow_oai22 swallow_oai23 swallow_xdec
