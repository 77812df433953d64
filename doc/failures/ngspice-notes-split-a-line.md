# A solver note split a printed value

The model bench at ff stopped with "the AC run printed 7 gains, not 8"
(`signoff sim signoff/molpad.toml model --corner ff -j 1` on commit 2f746fb).
The log held the line `gain = 1.171919834Note: Starting dynamic gmin
stepping`: ngspice prints its solver notes on stderr, which is unbuffered, and
the bench's runner sent both streams to one file, so a note could land inside
a value that stdout had only half written. The run did not pass on a wrong
figure, it stopped, but any operating point that needs gmin stepping could
stop it again.

molpad/bench.py now writes stdout and stderr to their own files (NAME.log and
NAME.err), reads figures from stdout alone, and still refuses a run whose
either stream holds an error, a transient operating point or a time step too
small.
