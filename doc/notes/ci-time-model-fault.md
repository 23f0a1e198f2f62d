# CI ran past 30 minutes with the model's fault

## What failed
The first `.ci/run` with the model bench, the logic bench, the flow and all
four planted faults took 31 min 30 s on 8 cores (fresh clone of 0fe8799),
against the plan's 30 minutes. Every row was met and every fault caught.

## Cause
The fault on the array (bit 9 at bit 10's size) reruns the sndr row, which
is 8 samples at each of 3 corners, so 24 runs of the model bench. signoff ran
them two at a time, and each run simulated its three blocks one after another
(array parameter deck 20 s, offset search 12 s, cmpnoise 34 s). The faults
took 820 s. The configurations of the drawn blocks also ran one after another
with the channel's, about 7 minutes in all, while the channel's sine transient
left most cores idle in its last minutes.

## Fix
The model bench runs its three block simulations side by side, one thread
each, so a run takes as long as cmpnoise. The Makefile starts the four
configurations side by side and prints each log whole once all have ended.
The next run took 23 min 29 s (fresh clone of 713a487), with 455 s of faults
and the same figures in every row.
