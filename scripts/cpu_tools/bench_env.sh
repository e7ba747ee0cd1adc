#!/bin/bash
# bench_env.sh OUTDIR CORNER CMD...: run a command bench from the tree's root with the environment
# that `signoff sim signoff/notar.toml BENCH --corner CORNER` gives it (header, cells of every
# leaf block, .spiceinit as signoff writes it); prints the CPU of the whole command at the end.
set -e
out=$(realpath -m "$1"); corner=$2; shift 2
root=$(cd "$(dirname "$0")/../.." && pwd)
rm -rf "$out"; mkdir -p "$out/spice" "$out/run"
cat > "$out/spice/.spiceinit" <<EOI
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
setcs sourcepath = ( \$sourcepath '$root' )
EOI
case $corner in
 tt) m=TT; v=0.7; t=25; r=1.0; c=1.0;;
 ss) m=SS; v=0.665; t=100; r=1.15; c=1.15;;
 ff) m=FF; v=0.735; t=0; r=0.85; c=0.85;;
esac
printf '* %s\n.include %s/asap7/models/ngspice/7nm_%s.pm\n.option seed=1 \n.temp %s\n.param vdd=%s\n.param res_scale=%s\n.param cap_scale=%s\n.param cwire=1.5e-16\n' $corner $PDK_ROOT $m $t $v $r $c > "$out/run/header.spice"
cp "${CELLS:?set CELLS to the cells.spice of a signoff sim run of the lane or model bench (every leaf block)}" "$out/run/cells.spice"
cd "$root"
export PATH=$root/build/venv/bin:$PATH SPICE_USERINIT_DIR=$out/spice PDK=asap7 OPENBLAS_NUM_THREADS=1
export SIGNOFF_HEADER=$out/run/header.spice SIGNOFF_NETLIST=$out/run/cells.spice SIGNOFF_DIR=$out/run
export SIGNOFF_VDD=$v SIGNOFF_CORNER=$corner SIGNOFF_TEMP=$t SIGNOFF_PROCESS=$corner SIGNOFF_SEED=1
export SIGNOFF_RES_SCALE=$r SIGNOFF_CAP_SCALE=$c SIGNOFF_CWIRE=1.5e-16
/usr/bin/time -f "runb_cpu_s = %U + %S, wall %e" "$@" > "$out/run/command.log" 2>&1
