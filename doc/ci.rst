CI time
=======

The whole CI run (``bash .ci/run`` in a fresh clone of b3f6d9f with an empty HOME) took 49.5 minutes on 8 cores
(294 CPU minutes), against 115 minutes for the run on d5cbb6d. Some of its time the cores were shared with
single-bench runs of the working copy, so the figures are upper bounds. The long benches now step by truncation
error with a 100 ps ceiling and Gear integration (design failure notes, "Benches without a maximum step"), which
cut the pulse bench at tt from 18.5 to about 5 minutes with its figures unchanged within 1.5 mV, 0.02 GHz and
0.9 points of lobe error.

Minutes of each bench in that run, from the time stamps of its run folders (wall time of each run while the
others ran beside it):

==============================  =====  =============  ===========
bench                           runs   total minutes  longest run
==============================  =====  =============  ===========
pulse (5 corners, 8 samples)    13     114.9          10.0
wake                            5      52.7           11.0
steps (kutpulse)                13     46.6           4.0
sleep                           5      39.6           8.6
steps (pulse_core)              5      26.7           5.6
mask0                           5      25.1           5.7
power                           1      18.2           18.2
startup                         5      14.0           3.4
standby                         1      6.5            6.5
stability                       5      5.2            1.4
fault header_enable_polarity    1      3.1            3.1
==============================  =====  =============  ===========

The longest single run is the power bench at 18.2 minutes. Since that run the configuration also has the
sequencer bench (about 5 s) and the flow bench (about 3 minutes on two cores), and the planted sequencer fault
reruns the sequencer bench. The CPU time alone, 294 minutes, needs 37 minutes on 8 cores, so the 30 minutes that
the specification aims at needs shorter runs still; ``signoff/pending`` keeps the row ``ci-time`` open.
