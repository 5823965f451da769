# CI read an open verdict as a failure

The first clean-clone CI run of the whole filter ran every bench, printed the pending list and
still exited 1 after 81 minutes. `.ci/run` compared the last line of the signoff log with the
bare words `SIGNOFF OPEN`, but signoff prints the verdict with the design's name and the open
groups after it (`SIGNOFF OPEN decim (not signed off): ...`), so an open verdict fell through to
the failure branch.

Fix: the verdict is matched on its first two words, so `SIGNOFF PASS` and `SIGNOFF OPEN` with
or without their tail pass, and `SIGNOFF FAIL`, `SIGNOFF ERROR` or any other last line fails, as
does a non-zero exit of signoff.

The same run took 81 minutes, over the 60-minute aim. Each ngspice run used two OpenMP threads,
since `num_threads` was left at ngspice's default in the whole-filter decks, so nine runs at a
time asked for eighteen threads of eight cores. The whole-filter decks now run one thread each
and the KLU solver; see the note on run cost.
