#!/usr/bin/env bash
# Pulldown dip study
set -euo pipefail
: "${PDK_ROOT:?PDK_ROOT is not set}"
kit=$PDK_ROOT/ihp-sg13g2
run=build/runs/study_pulldown_dip
rm -rf "$run"
mkdir -p "$run"
cp "$kit/libs.tech/ngspice/.spiceinit" "$run/"

# The two NMOS fingers of the TriOut4mA driver (sg13g2_Clamp_N2N2D) alone,
# gate at 3.3 V (driving low) and at 0 V (off), with the pad below ground
models=$kit/libs.tech/ngspice/models
cat > "$run/dip.sp" <<DECK
* TriOut4mA driver fingers below ground at tt
.lib $models/cornerMOShv.lib mos_tt
.temp 25
VGATE gate 0 3.3
VPAD pad 0 0
XG0 0 gate pad 0 sg13_hv_nmos l=0.6um w=4.4um
XG1 pad gate 0 0 sg13_hv_nmos l=0.6um w=4.4um
.control
set num_threads=1
foreach v -3.3 -3.0 -2.7 -2.4 -2.25 -2.1 -1.8 -1.5
  alter VPAD dc=\$v
  foreach g 3.3 0
    alter VGATE dc=\$g
    op
    let into = -i(VPAD)
    echo "fingers pad \$v gate \$g into_pad \$&into"
  end
end
.endc
.end
DECK

echo "study: ngspice in $run"
(cd "$run" && PDK=ihp-sg13g2 ngspice -b dip.sp >dip.log 2>&1)
if grep -qiE 'error|singular|failed' "$run/dip.log"; then
    echo "study: ngspice reported a problem, see $run/dip.log" >&2
    exit 1
fi

# print each pad voltage with the low-state current less the off current
awk '/^fingers / { if ($5 == "3.3") low = $7; else printf "pad %s V: low %.5g A, off %.5g A, low less off %.5g A\n", $3, low, $7, low - $7 }' "$run/dip.log"
