# Lock time at one divider phase

The cold start took the divider's phase at the pump's release as the search left it, one phase for each N and corner. The phase sets the first phase error that the loop must remove, so the lock time of one run is not the worst. On the committed parameters, restarting the divider at the release with its next fb rise 0, 1/4, 1/2 and 3/4 of its count later moved each N's lock time by up to 0.40 µs at slow (N = 18, 5.78 to 6.18 µs), 0.14 µs at typ and 0.10 µs at fast. The phase that the search left was never slower than the slowest of the four.

## Fix

Each N runs from the four evenly spaced phases and keeps the slowest. A release with the next fb rise at once is the slowest at every N of the three committed files. lock_time_us at slow went from 7.98 to 8.06 µs.
