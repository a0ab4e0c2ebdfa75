#!/bin/sh
# Called by benches/loop_check.sp at its pause: wait until benches/loop.py writes the check run's
# target (check_target.script, from the settling run beside it), or until the bench process,
# whose pid is $1, has gone, in which case the deck's source of the missing file then fails.
while [ ! -e check_target.script ] && kill -0 "$1" 2>/dev/null; do
    sleep 1
done
