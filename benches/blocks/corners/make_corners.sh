#!/usr/bin/env bash
# writes the corner headers of the block testbenches: the three sign-off corners, then the crossings
set -euo pipefail
cd "$(dirname "$0")"
kit='$PDK_ROOT/sky130A/libs.tech/combined'
while IFS=: read -r name process res cap temp vdd; do
  rescap_res=$res; [ "$res" = nom ] && rescap_res=typical
  rescap_cap=$cap; [ "$cap" = nom ] && rescap_cap=typical
  {
    echo "* $name: $process devices, $res resistors, $cap capacitors, $temp C, $vdd V (written by make_corners.sh)"
    for p in MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1; do
      echo ".param $p"
    done
    echo ".include $kit/continuous/parameters_fet_$process.spice"
    echo ".include $kit/continuous/parameters_res_$res.spice"
    echo ".include $kit/continuous/parameters_cap_$cap.spice"
    for m in global fet bjt diodes resistors capacitors; do
      echo ".include $kit/continuous/models_$m.spice"
    done
    echo ".include $kit/corners/$process.spice"
    echo ".include $kit/corners/$process/specialized_cells.spice"
    echo ".include $kit/rescap/res_${rescap_res}__cap_${rescap_cap}.spice"
    echo ".include $kit/rescap/res_${rescap_res}__cap_${rescap_cap}__lin.spice"
    echo ".temp $temp"
    echo ".param vdd=$vdd"
  } > "$name.spice"
done <<'LIST'
tt:tt:nom:nom:27:1.8
ss_cold:ss:high:high:-40:1.7
ff_hot:ff:low:low:105:1.95
ss_cold_high_vdd:ss:high:high:-40:1.95
ff_hot_low_vdd:ff:low:low:105:1.7
tt_passives_high:tt:high:high:27:1.8
tt_passives_low:tt:low:low:27:1.8
ss_cold_passives_low:ss:low:low:-40:1.7
ff_hot_passives_high:ff:high:high:105:1.95
LIST
