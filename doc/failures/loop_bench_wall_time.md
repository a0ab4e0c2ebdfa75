# loop bench: near its 100-minute limit at ff_cold after the clk_buf repair

## What failed

The CI run of commit bafe434 failed its `signoff/pll.toml` spec check after 6,424 s of wall time. The tail that CI printed names no failing row. In a local clean-clone run of the same commit, the `loop` bench at ff_cold had spent 18 minutes on its start codes and 41 on its settling run, and its check run was still going 74 minutes in; the bench at tt took 72 minutes in all. signoff starts the three `loop` benches first, beside five others, and gives each 100 minutes.

## Cause

The repaired `clk_buf` (five stages, replicas, divider and trim) sits on the tank in the check run, and the check run at ff_cold grew to about 1,900 s of CPU. The bench ran its start codes' runs, its settling run and its check run one after the other, so its wall time was their sum.

## Attempts

* Commit 9e696dd started the check run beside the settling run, where its held part needs only the start codes, and the two unit runs beside the held run. The figures were the same to the last digit. But the extra runs came while all eight benches still held the eight cores (load about 13): the `blocks` benches took 49 to 56 minutes of their 60, against 33 to 38, and the settling run at ff_cold took 3,113 s of CPU and 56 minutes, against 2,480 s and 41 minutes. The `loop` bench at ff_cold took 95 minutes, and the CI run 6,046 s.

## Fix

The check run runs at nice 10 (commit c0fd8e7). Its held part then takes only the CPU that the other runs leave, and it has the settling run's length to finish in. The bench's wall time is the start codes' runs, the settling run and the part of the check run after its pause. In the clean-clone CI run of that commit the rows' figures were those of commit 9e696dd (the settling runs' lengths differ by a cycle or two, `settling_stop_poll` in `signoff/pending`), the `loop` bench took 70, 76 and 82.5 minutes at tt, ss_hot and ff_cold, the `blocks` benches 44 to 50 minutes, and the whole run 5,343 s. The bench's limit is now 110 minutes, which keeps the whole CI within 7,200 s; a machine slower than this one by more than about a fifth would still reach it. The parallel unit runs did not shorten the start codes' runs on a full machine (23 minutes at ff_cold in both runs, 18 when they ran one after the other in the local run of commit bafe434), so the bench runs them one after the other again, as in that commit.
