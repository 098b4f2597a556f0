# FD early phase lead misses at ff, 3.6 V, -40 C with cap wcs

## What was seen

At the crossing ff_cold_wcs (ff, 3.6 V, -40 C, cap wcs) clkgen_fd read an early phase lead of 0.980 ns, under row fd_clock_early_lead's 1.0 ns (`signoff sim benches/crossings_fd.toml clkgen_fd --corner ff_cold_wcs --schematic`, part of make crossings, schematic). The same process, supply and temperature with cap bcs, the locked corner ff_cold, reads 1.013 ns. The single-ended product reads 1.05 ns at ff_cold_wcs.

## Cause

Each FD phase net carries an estimated 50 fF of wiring, a cparasitic, which the kit scales by 0.9 under cap bcs and by 1.1 under cap wcs, so ff_cold_wcs puts 55 fF where ff_cold puts 45 fF. An early phase's driver is half as wide as a late phase's and drives 6 switches where the late one drives 16, so the wiring is the larger part of its load, and the added 10 fF slows the early phase's fall more than the late phase's. With the phase nets' wiring set to 40.9 fF under cap wcs (45 fF after the kit's factor) on a copy of the bench, ff_cold_wcs read 1.013 ns again: the wiring accounts for the whole 33 ps.

## Fix

Not made yet. The clock generator is shared by both products, and both sizers calibrate on settle benches that run it: with the mend below, the single-ended program moves its folding sources and cascodes (130.69 to 130.62 um, 111.42 to 111.36 um, 57.6 to 57.57 um) and the FD program its whole core, so the mend redraws both cores and goes with their next resizing (signoff/pending, fd_crossings). On the extracted FD core the crossing reads the same 0.980 ns (make crossings, doc/verification.rst). The proposed mend makes the drivers of p1e, p1eb, p2e and p2eb 1.5 times as wide (nMOS 1 to 1.5 um, pMOS 2.5 to 3.75 um). With only that change, on copies of the cells and of the configurations under build/ (schematic), clkgen_fd read an early lead of 1.111 ns at ff_cold_wcs and 1.137 ns at ff_cold, and a settling window of 91.02 ns at ss_hot and 90.99 ns at ss_hot_bcs, 0.43 ns less than before and still over the 90 ns row. The single-ended clkgen bench read 1.176 ns of lead at ff_cold and a 91.06 ns window at ss_hot. Every other clock row held at ff_cold, ss_hot, ss_cold, ff_cold_wcs and ss_hot_bcs; tt and the single-ended bench's ss_cold were not run. The phase nets' 50 fF stays an estimate until the filter's switches and wiring are drawn.
