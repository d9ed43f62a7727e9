# Logic bench: relock after a reset in lock held to the first lock's band

The logic bench's reset_in_lock case locked at N = 20, reset the logic while running, and then required the new lock on the band of the first one. With the typ parameter file given the ring's lag and the pump's tail (the records that the model bench now measures: 3.21 ns, and 9.3% of the charge in 3.68 ns), the first lock came on band 3 and the relock on band 4, and the case failed with "no lock on band 3".

At typ, N = 20 sits where bands 3 and 4 are both within one count of the search's threshold, so a search can leave either (the cold start at N = 20 already reports "band 3 or 4"). The relock runs the whole search afresh from the pre-charge, and the lag changes how vctl and the count settle in its windows, so the count tipped the other way. The logic did what it must: en fell at once, nothing changed with the gate open, and the loop locked on a band that the search can leave. The case asked for more than the design promises.

The case now requires the relock on a band that the search can leave at N = 20, as the disable and re-enable case already did, and still checks every change against the gate's state. With the lag and tail records added to copies of the three committed parameter files, the bench gives failures = 0, and the planted fault logic_reset_ignores_closed still fails reset_in_lock with four findings (band, pre and hold changing with the gate open), run by hand on a patched copy.
