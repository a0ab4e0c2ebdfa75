check run pause, an RC in place of the PLL: the same wait and target script as benches/loop_check.sp
v1 a 0 pulse(0 1 1n 100p 100p 5n 10n)
r1 a b 1k
c1 b 0 1p
.control
set bench_pid = BENCH_PID
let pause = 20n
stop when time > $&pause
tran 0.1n 50n
shell sh benches/loop_check_wait.sh $bench_pid
source check_target.script
let shift = 2*target
echo "check_shift = $&shift"
resume
.endc
.end
