CI time
=======

The whole CI run (``bash .ci/run`` in a fresh clone with an empty HOME) took 41.7 minutes on 8 cores (266 CPU
minutes) on 9b9cead, and 49.5 minutes (294 CPU minutes) on b3f6d9f, against 115 minutes for the run on d5cbb6d.
During the run on b3f6d9f the cores were shared with single-bench runs of the working copy; during the run on
9b9cead they were not. The long benches now step by truncation error with a 100 ps ceiling and Gear integration
(design failure notes, "Benches without a maximum step"), which cut the pulse bench at tt from 18.5 to about 5
minutes with its figures unchanged within 1.5 mV, 0.02 GHz and 0.9 points of lobe error.

Minutes of each bench in the run on 9b9cead, from the time stamps of its run folders (wall time of each run
while the others ran beside it):

==============================  =====  =============  ===========
bench                           runs   total minutes  longest run
==============================  =====  =============  ===========
pulse (5 corners, 8 samples)    13     99.1           9.2
wake                            5      43.1           9.8
steps (kutpulse)                13     37.0           3.3
sleep                           5      30.0           6.5
steps (pulse_core)              5      26.0           5.5
mask0                           5      17.6           3.8
power                           1      13.3           13.3
startup                         5      9.3            2.1
standby                         1      5.3            5.3
stability                       5      3.9            1.1
flow                            1      2.7            2.7
sequencer                       1      0.1            0.1
==============================  =====  =============  ===========

The two planted faults took 260 s of the run. The longest single run is the power bench at 13.3 minutes. The CPU time alone, 266 minutes, needs 33 minutes on 8
cores, so the 30 minutes that the specification aims at needs shorter runs still; ``signoff/pending`` keeps the
row ``ci-time`` open.

The race bench came after that run. Its copies in ``make pd-sweep`` took 13 to 17 minutes a run with every core
busy. The whole CI run on d128691, with the race bench, took 30.7 minutes on 8 cores with nothing else running
(``time bash .ci/run``, 177 minutes of user CPU time). Its run folders were not timed bench by bench.
