#!/bin/bash
# logic_build_try.sh OUT "CFLAGS" "MAKEFLAGS": the logic bench's Verilator build and run (as
# benches/logic/run.py does them) with other C++ flags; CPU of build and run; the run's output.
set -e
out=$(realpath -m "$1"); cf=$2; mf=$3
root=$(cd "$(dirname "$0")/../.." && pwd); p=${RUNDIR:?set RUNDIR to a model bench run folder (params.txt, channel_s21.txt)}
rm -rf $out; mkdir -p $out; cd $out
rtl=$(ls $root/rtl/*.sv | sort)
args=(verilator --binary --timing -O2 -Wno-fatal --top-module tb_logic -Mdir obj -o tb_logic -j 2
      -CFLAGS "$cf -I$root/model")
[ -n "$mf" ] && args+=(-MAKEFLAGS "$mf")
args+=($root/benches/logic/tb_logic.sv $rtl $root/model/notar_model.cpp $root/model/notar_model_dpi.cpp)
/usr/bin/time -f "build_cpu_s %U %S wall %e" "${args[@]}" > build.log 2> build.time || { tail build.log; exit 1; }
/usr/bin/time -f "run_cpu_s %U %S wall %e" obj/tb_logic +params=$p/params.txt +channel=$p/channel_s21.txt \
   +best_boost=3 +rail_best=7 +rail_length=1.8 +trace=$out/trace.csv > run.log 2> run.time
tail -1 build.time; tail -1 run.time
