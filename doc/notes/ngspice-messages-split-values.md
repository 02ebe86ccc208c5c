# Benches: ngspice's messages split a printed value

The model bench's first run at ss_cold failed with "the simulation printed no idac_26". The log
held `idac_26 = 7.4610872472e-1Note: Starting dynamic gmin stepping`: ngspice writes its notes to
stderr, unbuffered, and its printed values to stdout, buffered, and the bench had sent both to
one file, so a note landed inside a number.

Batch runs (`ibf.bench.run_batch`, used by every command bench's deck) now write stderr to a file
of its own (NAME.err beside NAME.log). Both are searched for errors; values are read from stdout
alone. The trim session still reads one merged pipe, since it needs the messages in order with
each command; ngspice runs there under `stdbuf -oL`, so its stdout reaches the pipe a whole line
at a time and a note can only fall between lines.
