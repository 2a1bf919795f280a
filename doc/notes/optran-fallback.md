# Failed operating points in the sparam and noise benches

The trim search in the sparam and noise benches runs six operating points. In a probe deck with a node that has no DC path, ngspice 45 reported gmin and source stepping as failed and then printed "Transient op started" and "Transient op finished successfully". The `op` command returned a full plot, so a deck that only read its vectors would have taken that state as a DC solution and trimmed on it.

Both benches therefore start their control block with `optran 1 1 1 0 1u 0`, which keeps the Newton, gmin and source-stepping attempts and disables the transient fallback. A failed operating point then leaves an empty plot. The line that counts converged operating points refers to `v(x1.srep)`, so it fails on that plot and the count stays short. The deck quits with exit code 1 before it prints the code or writes its data file. A stand-in macro with a floating node confirmed this. signoff reported the ngspice error and no figure was printed.

Note that `optran` must be given as a command inside `.control`. In the same probe deck, the line `.options optran 1 1 1 0 1u 0` left the fallback on and printed no message.
