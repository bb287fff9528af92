#!/usr/bin/env bash
# ==============================================================================
# netlist_check.sh : read every cell with the kit's models in ngspice
# ==============================================================================
set -euo pipefail

models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
work=build/netlist_check
mkdir -p "$work"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/"

{
  echo "* netlist check"
  for file in MOSlv:mos_tt MOShv:mos_tt RES:res_typ CAP:cap_typ; do
    echo ".lib $models/corner${file%%:*}.lib ${file##*:}"
  done
  for cell in "$@"; do echo ".include $PWD/$cell"; done
  echo "vdd  vdd  0 1.2"
  echo "vddd vddd 0 1.2"
  echo "vrp  vrefp 0 1.0"
  echo "vrn  vrefn 0 0"
  echo "vip  vinp 0 0.6"
  echo "vin  vinn 0 0.6"
  # the IP on its phase ports, and the companion clock generator on its own
  echo "vck  clk 0 0"
  echo "vrs  rst_n 0 0"
  echo "xclk clk rst_n pa pab pb pbb pae pbe ra rb rst rstb sel vdd vddd 0 olavex_clkgen"
  echo "xdut vinp vinn pa pab pb pbb pae pbe ra rb rst rstb sel vrefp vrefn dout vdd vddd 0 olavex"
  echo ".control"
  echo "listing e"
  echo "echo netlist loaded"
  echo "quit 0"
  echo ".endc"
  echo ".end"
} > "$work/check.sp"

(cd "$work" && PDK=ihp-sg13g2 ngspice -b check.sp > check.log 2>&1) || { cat "$work/check.log"; exit 1; }
if grep -Ei "^error|error:|unknown subckt|could not find|not found|undefined" "$work/check.log" || ! grep -q "netlist loaded" "$work/check.log"; then
  echo "netlist check failed; see $work/check.log"
  exit 1
fi
echo "netlists read: $#"
