#!/usr/bin/env bash
# usage: bash benches/serializer.sh [normal|flipped]   (or DIV_START=flipped)
set -euo pipefail

root=$PWD
start=${1:-${DIV_START:-normal}}
cd "$SIGNOFF_DIR"
vdd=$SIGNOFF_VDD

# DIVIDER START STATE
case $start in
  normal)  div1=0;      div2=0 ;;
  flipped) div1=$vdd;   div2=$vdd ;;
  *) echo "unknown start state $start" >&2; exit 2 ;;
esac

# STIMULUS
# The kit flip-flops are clocked at about 190 ps plus 250 ps times an odd or even number, as the
# divider's start state decides, so the words change 125 ps after that (at 315 ps plus 500 ps
# steps) to suit both states.
words=12
stop=5.4e-9
python3 "$root/benches/serializer_stim.py" stim --out words.sp --words $words \
  --first-change 315e-12 --vdd "$vdd"

load_inverters() {
  local net=$1
  for side in p n; do
    echo "Nl${net}${side}p ${net}_${side} ${net} vload vload pmos_lvt nfin=3 l=20n"
    echo "Nl${net}${side}n ${net}_${side} ${net} 0 0 nmos_lvt nfin=2 l=20n"
    echo "cl${net}${side} ${net} 0 {1f*cscale}"
    echo "co${net}${side} ${net}_${side} 0 {0.15f*cscale*wirescale}"
  done
}

{
cat <<DECK
* serializer bench
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$root/lane/clocking.sp"
.include "$root/lane/serializer.sp"

* SUPPLIES
vdda vdda 0 {vdd}
vlogic vlogic 0 {vdd}
vload vload 0 {vdd}

* QUADRATURE CLOCKS, 4 GHZ
* Each phase starts at its steady-state level, so the first cycle is already in quadrature.
vck0 ck0_src 0 pulse(0 {vdd} 100p 15p 15p 110p 250p)
vck90 ck90_src 0 pulse({vdd} 0 37.5p 15p 15p 110p 250p)
vck180 ck180_src 0 pulse({vdd} 0 100p 15p 15p 110p 250p)
vck270 ck270_src 0 pulse(0 {vdd} 37.5p 15p 15p 110p 250p)
rck0 ck0_src ck0 {100*rscale}
rck90 ck90_src ck90 {100*rscale}
rck180 ck180_src ck180 {100*rscale}
rck270 ck270_src ck270 {100*rscale}

* CLOCKING, SERIALIZERS, DECODES
xclk vdda 0 ck0 ck90 ck180 ck270 c0 c90 c180 c270 ck2g ck2gb ck1g clocking
xser_msb vdda 0 msb_w0 msb_w1 msb_w2 msb_w3 msb_w4 msb_w5 msb_w6 msb_w7 ck2g ck2gb c0 c90 c180 c270 main_msb post_msb serializer
xser_lsb vdda 0 lsb_w0 lsb_w1 lsb_w2 lsb_w3 lsb_w4 lsb_w5 lsb_w6 lsb_w7 ck2g ck2gb c0 c90 c180 c270 main_lsb post_lsb serializer
xdec_main vdda 0 main_msb main_lsb main_d00 main_d01 main_d10 main_d11 decode
xdec_post vdda 0 post_msb post_lsb post_d00 post_d01 post_d10 post_d11 decode

* LOGIC STAND-IN
* Three kit buffers stand for the logic's clock tree, the last two one for each stream.
xtree1 0 vlogic ck2g tree1 BUFx2_ASAP7_75t_L
xtree2 0 vlogic tree1 tree2 BUFx2_ASAP7_75t_L
xleaf_msb 0 vlogic tree2 leaf_msb BUFx2_ASAP7_75t_L
xleaf_lsb 0 vlogic tree2 leaf_lsb BUFx2_ASAP7_75t_L
x1g 0 vlogic ck1g ck1g_logic BUFx2_ASAP7_75t_L
c1g ck1g_logic 0 {1f*cscale}
.include words.sp
DECK
for stream in msb lsb; do
  for k in 0 1 2 3 4 5 6 7; do
    echo "xff_${stream}${k} 0 vlogic leaf_${stream} dn_${stream}${k} ${stream}_w${k} DFFHQNx1_ASAP7_75t_L"
  done
done

echo
echo "* DRIVER-SIDE LOADS"
for path in main post; do
  for line in d00 d01 d10 d11; do
    load_inverters ${path}_${line}
  done
done

cat <<DECK

.ic v(xclk.xdiv1.state)=$div1 v(xclk.xdiv2.state)=$div2
* The C2MOS storage nodes float in the operating point, and 1 Gohm to ground lets it converge.
.option maxstep=1p rshunt=1e9
.tran 1p $stop

.control
set num_threads=1
run
wrdata waves.txt main_d00 main_d01 main_d10 main_d11 post_d00 post_d01 post_d10 post_d11
+ main_msb main_lsb post_msb post_lsb
+ xser_msb.lane0 xser_msb.lane1 xser_msb.lane2 xser_msb.lane3
+ xser_lsb.lane0 xser_lsb.lane1 xser_lsb.lane2 xser_lsb.lane3
+ c0 c90 c180 c270 ck2g msb_w0 msb_w4 lsb_w0 lsb_w4 i(vdda)
+ xser_msb.xmain.rck0 xser_msb.xmain.rck90 xser_msb.xmain.rck180 xser_msb.xmain.rck270
+ xser_msb.xpost.rck0 xser_msb.xpost.rck90 xser_msb.xpost.rck270
echo serializer_run_complete
.endc
.end
DECK
} > deck.sp

ngspice -b deck.sp > deck.log 2>&1 || { tail -20 deck.log >&2; exit 1; }
# ngspice echoes the last line even after a failed run
if ! grep -q "^serializer_run_complete" deck.log || grep -q -i -E "^error|aborted|failed -" deck.log \
   || [ ! -s waves.txt ]; then
  grep -i -E "error|aborted|failed" deck.log | head -5 >&2
  exit 1
fi

# CHECKS
columns="main_d00 main_d01 main_d10 main_d11 post_d00 post_d01 post_d10 post_d11
 main_msb main_lsb post_msb post_lsb
 msb_lane0 msb_lane1 msb_lane2 msb_lane3 lsb_lane0 lsb_lane1 lsb_lane2 lsb_lane3
 c0 c90 c180 c270 ck2g msb_w0 msb_w4 lsb_w0 lsb_w4 i_vdda
 main_rck0 main_rck90 main_rck180 main_rck270 post_rck0 post_rck90 post_rck270"

# Retiming clocks as wired in lane/serializer.sp. The mux4 flops run on its local copies of the
# phases, and both streams' flops see the same clocks as the msb stream's.
python3 "$root/benches/serializer_stim.py" check --waves waves.txt --columns "$columns" \
  --vdd "$vdd" --sent $((8 * words)) --check-from 2.0e-9 \
  --power-from 2.3e-9 --power-span 3e-9 \
  --clock rt_lane0=main_rck180 --clock rt_lane1=main_rck270 --clock rt_lane2=main_rck0 \
  --clock rt_lane3=main_rck90 --clock rt_post1=post_rck270 --clock rt_post2=post_rck0 \
  --clock rt_post3=post_rck90 --clock rt_hold=c0
