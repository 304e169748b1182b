#!/bin/sh
# Range bench: the steps at every level of span.py's plan, one ngspice run each, then the widest passing band.
set -eu
root=$(pwd)
cd "$SIGNOFF_DIR"
python3 "$root/benches/span.py" plan "$SIGNOFF_TEMP" > plan.txt
: > levels.txt

# LEVELS, one ngspice run each
while read -r level window; do
  folder="iph_$level"
  rm -rf "$folder"
  mkdir "$folder"
  printf 'set ngbehavior=hsa\nset num_threads=1\n' > "$folder/.spiceinit"
  {
    sed -n 1p "$root/benches/range.sp"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".param iph=$level window=$window"
    sed 1d "$root/benches/range.sp"
  } > "$folder/deck.sp"

  if ! (cd "$folder" && ngspice -b deck.sp > ngspice.log 2>&1); then
    echo "$level failed ngspice, see $SIGNOFF_DIR/$folder/ngspice.log" >> levels.txt
  elif ! figures=$(python3 "$root/benches/events.py" steps --file "$folder/steps.txt" 2> "$folder/events.log"); then
    echo "$level failed events.py, see $SIGNOFF_DIR/$folder/events.log" >> levels.txt
  else
    echo "$level $(echo "$figures" | sed 's/ = /=/' | paste -sd ' ' -)" >> levels.txt
  fi
done < plan.txt

python3 "$root/benches/span.py" figures --file levels.txt
