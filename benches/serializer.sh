#!/usr/bin/env bash
# usage: bash benches/serializer.sh [normal|flipped]   (or DIV_START=flipped)
# SERIALIZER_SOLVER=default runs the deck without KLU.
# SERIALIZER_DJ_ONLY=1 drives the words from sources in place of the kit flip-flops, for dj.tab.
# The corner parameters qskew (s, c90 and c270 late) and duty (high fraction) distort the clocks.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
start=${1:-${DIV_START:-normal}}
solver=${SERIALIZER_SOLVER:-klu}
dj_only=${SERIALIZER_DJ_ONLY:-0}
skew=${SIGNOFF_QSKEW:-0}
duty=${SIGNOFF_DUTY:-0.5}
cd "$SIGNOFF_DIR"
vdd=$SIGNOFF_VDD
stim=$root/benches/serializer_stim.py

# DIVIDER START STATE
# The kit flip-flops are first clocked at about 170 ps (ck2g divided from ck270), or one 4 GHz
# cycle later from the flipped state, and then every 500 ps. Word 0 is held until about 150 ps
# after that first edge, so that it is captured exactly once in either state.
case $start in
  normal)  div1=0;      div2=0;      first_change=315e-12; stop=1.95e-9 ;;
  flipped) div1=$vdd;   div2=$vdd;   first_change=565e-12; stop=2.2e-9 ;;
  *) echo "unknown start state $start" >&2; exit 2 ;;
esac
[ "$dj_only" = 0 ] || [ "$start" = normal ] || { echo "the DJ-only deck starts from the normal state" >&2; exit 2; }
case $solver in
  klu)     solver_option=".options klu" ;;
  default) solver_option="" ;;
  *) echo "unknown solver $solver" >&2; exit 2 ;;
esac

# DJ-ONLY RUN
# Its operating point goes straight to source stepping, which took 76 Newton iterations at
# tt_25c against 771 in dynamic gmin stepping, with the same waves. Its largest step is the
# lane's 2.25 ps, which moved dj_pp_ps by 0.01 ps and level_delay_ps by 0.03 ps against 2 ps.
max_step=2
[ "$dj_only" = 0 ] || max_step=2.25

# STIMULUS
# Two words from PRBS7 symbol 88 on change the symbol at all three group boundaries, carry all
# four levels, and switch every lane of both streams.
words=2
first_symbol=88
python3 "$stim" stim --out words.sp --words $words --start $first_symbol \
  --first-change $first_change --vdd "$vdd"
clocks=$(python3 "$stim" clocks --skew "$skew" --duty "$duty")

# WORDS WITHOUT THE FLIP-FLOPS
# The flip-flops' QN outputs change about 450 ps after their D pins (762 ps at tt_25c, 822 ps at
# ss_100c, 726 ps at ff_0c in the full bench). The sources take the complement of the D waveform
# 455 ps later. With ck2g divided from ck270 that leaves the word stage about 60 ps less setup
# than the 128 to 169 ps it had from ck0 (63.5 ps at ff_0c).
word_shift_ps=455
word_sources() {
  awk -v vdd="$vdd" -v shift="$word_shift_ps" '
    /^vd_/ {
      name = substr($1, 4)
      spec = $0; sub(/.*pwl\(/, "", spec); sub(/\).*/, "", spec)
      n = split(spec, field, " ")
      out = ""
      for (i = 1; i < n; i += 2) {
        t = field[i]; sub(/p$/, "", t)
        if (t + 0 > 0) t += shift
        out = out sprintf(" %.3fp %.4f", t, vdd - field[i + 1])
      }
      printf "vw_%s wsrc_%s 0 pwl(%s)\n", name, name, substr(out, 2)
      stream = substr(name, 1, 3); bit = substr(name, 4)
      printf "rw_%s wsrc_%s %s_w%s {100*rscale}\n", name, name, stream, bit
      count++
    }
    END { if (count != 16) exit 1 }' words.sp
}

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
$clocks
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

* SLICE CLOCK ROUTING
* The slice routes each phase and ck2g, ck2gb across both streams and the driver, on top of
* the clocking block's own routing.
cw_c0 c0 0 {8f*cscale*wirescale}
cw_c90 c90 0 {8f*cscale*wirescale}
cw_c180 c180 0 {8f*cscale*wirescale}
cw_c270 c270 0 {8f*cscale*wirescale}
cw_ck2g ck2g 0 {8f*cscale*wirescale}
cw_ck2gb ck2gb 0 {8f*cscale*wirescale}

* LOGIC STAND-IN
* Three kit buffers stand for the logic's clock tree, the last two one for each stream.
xtree1 ck2g vlogic 0 tree1 BUFx2_ASAP7_75t_L
xtree2 tree1 vlogic 0 tree2 BUFx2_ASAP7_75t_L
xleaf_msb tree2 vlogic 0 leaf_msb BUFx2_ASAP7_75t_L
xleaf_lsb tree2 vlogic 0 leaf_lsb BUFx2_ASAP7_75t_L
x1g ck1g vlogic 0 ck1g_logic BUFx2_ASAP7_75t_L
c1g ck1g_logic 0 {1f*cscale}
DECK
if [ "$dj_only" = 0 ]; then
  echo ".include words.sp"
  for stream in msb lsb; do
    for k in 0 1 2 3 4 5 6 7; do
      echo "xff_${stream}${k} leaf_${stream} dn_${stream}${k} ${stream}_w${k} vlogic 0 DFFHQNx1_ASAP7_75t_L"
    done
  done
else
  word_sources || { echo "cannot turn words.sp into word sources" >&2; exit 1; }
fi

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
.option rshunt=1e9
$solver_option
DECK
if [ "$dj_only" = 0 ]; then
  echo '* Maximum steps of 4 ps and more end in "timestep too small" (4 ps at ff_0c), so 2 ps is kept.'
else
  echo ".option noopiter gminsteps=0"
  echo ".save $(python3 "$stim" probes | sed 's/i(vdda)/vdda#branch/')"
fi
cat <<DECK
.tran 1p $stop 0 ${max_step}p

.control
set num_threads=1
run
DECK
python3 "$stim" probes | xargs -n 8 | sed '1s/^/wrdata waves.txt /; 2,$s/^/+ /'
cat <<DECK
echo serializer_run_complete
.endc
.end
DECK
} > deck.sp

TIMEFORMAT='%U %S'
simulate() {
  rm -f waves.txt
  status=0
  { time ngspice -b "$1" > deck.log 2>&1 || status=$?; } 2>> cpu.txt
}

# ngspice echoes the last line even after a failed run
failed() {
  [ "$status" -ne 0 ] || ! grep -q "^serializer_run_complete" deck.log \
    || grep -q -i -E "^error|aborted|failed -|timestep too small|could not be simulated" deck.log \
    || [ ! -s waves.txt ]
}

# A deck that loses its step on a clock edge (seen at ff_0c with the passives at 1.15)
# runs once more at a 1 ps maximum step, which costs about 60 % more.
: > cpu.txt
deck=deck.sp
simulate $deck
# A DJ deck whose operating point fails in source stepping runs once more with gmin stepping.
if [ "$dj_only" != 0 ] && failed && grep -q -i "source stepping failed" deck.log; then
  echo "serializer: source stepping failed in the DJ deck's operating point, run again with gmin stepping" >&2
  grep -v '^\.option noopiter gminsteps=0$' deck.sp > deck_gmin.sp
  deck=deck_gmin.sp
  simulate $deck
fi
if failed && grep -q -i "timestep too small" deck.log; then
  echo "serializer: timestep too small at a $max_step ps maximum step, run again at 1 ps" >&2
  sed 's/^\.tran 1p \(.*\) 0 [0-9.]*p$/.tran 1p \1 0 1p/' $deck > deck_1ps.sp
  grep -q '^\.tran 1p .* 0 1p$' deck_1ps.sp || { echo "no .tran line to shorten in $deck" >&2; exit 1; }
  simulate deck_1ps.sp
  echo "max_step_ps = 1"
else
  echo "max_step_ps = $max_step"
fi
if failed; then
  grep -i -E "error|aborted|failed|timestep" deck.log | head -5 >&2
  tail -5 deck.log >&2
  exit 1
fi
# ngspice's own analysis time is wall-clock time, so the shell's CPU count is printed instead
awk '{ total += $1 + $2 } END { print "cpu_s = " total }' cpu.txt

# CHECKS
python3 "$stim" check --waves waves.txt --vdd "$vdd" --sent $((8 * words)) --start $first_symbol \
  --check-from 0.75e-9 --margins-from 0.3e-9 --min-symbols 14 --power-from 0.9e-9 --power-span 1e-9 \
  --dj-table dj.tab
