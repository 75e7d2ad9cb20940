#!/bin/sh
# Prints how long each simulation of a signoff run took (design review B5): a
# deck's run from its run.sp to its run.log, a command bench's from its
# header.spice to its command.log, each in the run's own folder.
out=${1:?usage: bench_times.sh build/signoff/NAME}
[ -d "$out/spec" ] || { echo "bench_times: no runs under $out/spec"; exit 1; }
echo "== time of each bench run (s), from $out/spec"
find "$out/spec" -mindepth 2 -maxdepth 2 -type d | sort | while read -r dir; do
    if [ -f "$dir/run.sp" ] && [ -f "$dir/run.log" ]; then
        first=$dir/run.sp; last=$dir/run.log
    elif [ -f "$dir/header.spice" ] && [ -f "$dir/command.log" ]; then
        first=$dir/header.spice; last=$dir/command.log
    else
        echo "${dir#$out/spec/}: unfinished"; continue
    fi
    echo "${dir#$out/spec/}: $(( $(stat -c %Y "$last") - $(stat -c %Y "$first") ))"
done
