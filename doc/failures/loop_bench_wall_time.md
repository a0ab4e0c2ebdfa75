# loop bench: near its time-out at ff_cold after the clk_buf repair

## What failed

The CI run of commit bafe434 failed its `signoff/pll.toml` spec check after 6,424 s of wall time. The tail that CI printed names no failing row. In a local clean-clone run of the same commit, the `loop` bench at ff_cold had spent 18 minutes on its start codes and 41 on its settling run, and its check run was still going 74 minutes in; the bench at tt took 72 minutes in all. signoff starts the three `loop` benches first, beside five others, and gives each 100 minutes.

The CI run of commit f0db07e failed its spec check after 7,097 s. The `loop` bench at tt had printed all of its 66 lines. The elapsed time is that of a `loop` bench at ss_hot or ff_cold reaching its 110-minute limit about seven minutes into the run, which the printed tail cannot confirm. In that commit the unit runs went one after the other again and the check run's part after its pause still followed the settling run.

## Cause

The repaired `clk_buf` (five stages, replicas, divider and trim) sits on the tank in the check run, and the check run at ff_cold grew to about 1,900 s of CPU. The bench ran its start codes' runs, its settling run and its check run one after the other, so its wall time was their sum.

A run's CPU also grows when the machine is loaded. The settling run at ff_cold took 2,775 s of CPU in the CI run of commit c0fd8e7, and 3,660 s for the same record on this machine beside up to five other ngspice runs.

## Attempts

* Commit 9e696dd started the check run beside the settling run, where its held part needs only the start codes, and the two unit runs beside the held run. The figures were the same to the last digit. But the extra runs came while all eight benches still held the eight cores (load about 13): the `blocks` benches took 49 to 56 minutes of their 60, against 33 to 38, and the settling run at ff_cold took 3,113 s of CPU and 56 minutes, against 2,480 s and 41 minutes. The `loop` bench at ff_cold took 95 minutes, and the CI run 6,046 s.

## Fix

The check run runs at nice 10 (commit c0fd8e7). Its held part then takes only the CPU that the other runs leave, and it has the settling run's length to finish in. The bench's wall time is the start codes' runs, the settling run and the part of the check run after its pause. In the clean-clone CI run of that commit the rows' figures were those of commit 9e696dd (the settling runs' lengths differ by a cycle or two, `settling_stop_poll` in `signoff/pending`), the `loop` bench took 70, 76 and 82.5 minutes at tt, ss_hot and ff_cold, the `blocks` benches 44 to 50 minutes, and the whole run 5,343 s. The bench's limit is now 110 minutes, which keeps the whole CI within 7,200 s; a machine slower than this one by more than about a fifth would still reach it. The parallel unit runs did not shorten the start codes' runs on a full machine (23 minutes at ff_cold in both runs, 18 when they ran one after the other in the local run of commit bafe434), so the bench runs them one after the other again, as in that commit.

After the failure of f0db07e, the check run is released as soon as the streamed settling record holds its balance point, the mean of the 32 cycles before the first reference step, four cycles past that step. Its part after the pause then runs beside the rest of the settling run, and the bench fails if the settling run's final balance point differs from the one released. The unit runs go beside the second held run again, and every other bench runs at nice 5 (`signoff/pll.toml`), the check run too, so that the `loop` bench's own runs take a core first. A run of the `loop` bench at ff_cold with the early release, its unit runs still one after the other, gave the figures of the CI run of c0fd8e7 (balance 29.58 ps, check shift -150.5 ps, locked 1, duty cycle 51.03 %, model agreement 0.77 %). Its check run ended 8 minutes before its settling run, and the bench took 94 minutes beside up to five other ngspice runs, 31 on its start codes and 63 on its settling run.

In the clean-clone CI run of commit ae719cc, with all three changes, the `loop` bench took 52.5, 59.3 and 59.5 minutes at tt, ss_hot and ff_cold and the whole run 3,953 s, with the figures of the run of c0fd8e7. The `blocks` bench at nice 5 took 58.7 of its 60 minutes there, so its limit is 80 minutes since that run.
