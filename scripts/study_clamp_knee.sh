#!/usr/bin/env bash
# Clamp knee study
set -euo pipefail
: "${PDK_ROOT:?PDK_ROOT is not set}"
kit=$PDK_ROOT/ihp-sg13g2
run=build/runs/study_clamp_knee
rm -rf "$run"
mkdir -p "$run"
cp "$kit/libs.tech/ngspice/.spiceinit" "$run/"

# TriOut4mA off current below ground against temperature, and Out16mA
# low-state current above the supply at fixed pad voltages against supply
models=$kit/libs.tech/ngspice/models
cat > "$run/knee.sp" <<DECK
* clamp knee against temperature and supply at tt
.lib $models/cornerMOSlv.lib mos_tt
.lib $models/cornerMOShv.lib mos_tt
.lib $models/cornerRES.lib res_typ
.lib $models/cornerDIO.lib dio_tt
.include $kit/libs.ref/sg13g2_io/spice/sg13g2_io.spi
VVDD vdd 0 1.2
VC2P c2p 0 0
VEN c2p_en 0 0
VIOVDD iovdd 0 3.3
VPAD pad 0 0
XTRI 0 vdd 0 iovdd c2p c2p_en pad sg13g2_IOPadTriOut4mA
VIOVDD2 iovdd2 0 3.3
VPAD2 pad2 0 3.9
XOUT 0 vdd 0 iovdd2 c2p pad2 sg13g2_IOPadOut16mA
.control
set num_threads=1
foreach t -40 25 70 85 125
  set temp = \$t
  foreach v -0.3 -0.6 -0.9
    alter VPAD dc=\$v
    op
    let into = -i(VPAD)
    echo "triout4ma off temp \$t pad \$v into_pad \$&into"
  end
end
set temp = 25
foreach v 3.6 3.9 4.2
  alter VPAD2 dc=\$v
  foreach s 3.0 3.15 3.3 3.45 3.6
    alter VIOVDD2 dc=\$s
    op
    let into = -i(VPAD2)
    echo "out16ma low iovdd \$s pad \$v into_pad \$&into"
  end
end
.endc
.end
DECK

echo "study: ngspice in $run"
(cd "$run" && PDK=ihp-sg13g2 ngspice -b knee.sp >knee.log 2>&1)
if grep -qiE 'error|singular|failed' "$run/knee.log"; then
    echo "study: ngspice reported a problem, see $run/knee.log" >&2
    exit 1
fi
grep -E '^(triout4ma|out16ma) ' "$run/knee.log"
