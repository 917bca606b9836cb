#!/usr/bin/env bash
# Design-time deck runner
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
deck=$(realpath "$1"); corner=${2:-typical}; out=${3:-$root/build/run/$(basename "$deck" .sp)-$corner}
mkdir -p "$out"; cd "$out"
case $corner in
  typical) mos=tt; pas=typ; dio=tt; vdd=1.2; temp=27; vio=3.3 ;;
  slow) mos=ss; pas=wcs; dio=ss; vdd=1.1; temp=0; vio=3.0 ;;
  fast) mos=ff; pas=bcs; dio=ff; vdd=1.3; temp=70; vio=3.6 ;;
esac
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" .
echo "set num_threads=1" >> .spiceinit
m=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
{
  echo "* $(basename "$deck") at $corner"
  echo ".lib $m/cornerMOSlv.lib mos_$mos"; echo ".lib $m/cornerMOShv.lib mos_$mos"
  echo ".lib $m/cornerCAP.lib cap_$pas"; echo ".lib $m/cornerRES.lib res_$pas"
  echo ".lib $m/cornerHBT.lib hbt_$pas"; echo ".lib $m/cornerDIO.lib dio_$dio"
  echo ".include \"\$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\""
  echo ".temp $temp"
  sed "1d; s#\$ROOT#$root#g" "$deck" | grep -v '^\.end$'
  echo ".param vdd=$vdd vddio=$vio"
  echo ".end"
} > run.sp
PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1 || true
grep -E "^[a-z_0-9]+ *= " run.log | grep -v "^temp\|^tnom" || true
grep -iE "error|too small|aborted" run.log | head -5 || true
