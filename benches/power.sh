#!/bin/sh
# Power bench: the deck with the sizing's thresholds at this corner, then its readings.
set -eu
root=$(pwd)
cd "$SIGNOFF_DIR"
printf 'set ngbehavior=hsa\nset num_threads=1\n' > .spiceinit
{
  sed -n 1p "$root/benches/power.sp"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo ".param theta_on={theta_on_$SIGNOFF_CORNER} theta_off={theta_off_$SIGNOFF_CORNER} dark={dark_$SIGNOFF_CORNER}"
  sed 1d "$root/benches/power.sp"
} > deck.sp
ngspice -b deck.sp > ngspice.log 2>&1 || { echo "power: ngspice failed, see $SIGNOFF_DIR/ngspice.log" >&2; exit 1; }
python3 "$root/benches/events.py" power
