#!/usr/bin/env bash
# Loop bench outside signoff at the typical corner, with a stand-in for each block named on the command line
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
folder=$root/build/loop_by_hand
mkdir -p "$folder"
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models

# Write the typical corner's model header
cat > "$folder/header.spice" <<END
.lib $models/cornerMOSlv.lib mos_tt
.lib $models/cornerRES.lib res_typ
.lib $models/cornerCAP.lib cap_typ
.temp 27
END

# Join stand-ins and transistor blocks
: > "$folder/cells.spice"
for block in bias pfd cp phwin lpf vwin twinring mmd div8 drv; do
  if [[ " $* " == *" $block "* ]]; then
    cat "$root/model/spice/$block.sp" >> "$folder/cells.spice"
  else
    case $block in
      twinring) files="twinring ring_stage ring_load ring_mnand" ;;
      mmd) files="mmd tspc23" ;;
      *) files=$block ;;
    esac
    for file in $files; do cat "$root/analog/$file.sp" >> "$folder/cells.spice"; done
  fi
done

cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$folder/"
cd "$root"
echo "stand-ins: ${*:-none}"
PDK=ihp-sg13g2 SIGNOFF_CORNER=tt SIGNOFF_PROCESS=tt SIGNOFF_VDD=1.2 SIGNOFF_TEMP=27 SIGNOFF_SEED= \
  SIGNOFF_DIR=$folder SIGNOFF_HEADER=$folder/header.spice SIGNOFF_NETLIST=$folder/cells.spice \
  python3 -m havring.loop_bench
