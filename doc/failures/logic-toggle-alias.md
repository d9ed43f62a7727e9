# Reference-loss detector: false losses while fb runs slower than ref

The first reference-loss detector sampled a single toggle, flipped by every ref edge, on fb falling edges. During the band search a trial band can run well below the target, so fb is slower than ref and two ref edges can fall between fb samples. The toggle then looks unchanged and the detector counts a cycle with no reference. With fb at 0.45 of the reference, an Icarus run of the logic with a behavioural ring flagged ref_lost over and over, 222 search windows were thrown away and repeated in 60 µs, and the calibration never reached cal_fail.

The toggle was replaced by a 3-bit Gray count of ref edges, synchronised into the fb domain. Any step from 1 to 7 edges between samples now reads as a change, which covers fb down to a seventh of the reference (band 15 at N = 20 gives about a sixth). The same run now ends every window cleanly and sets cal_fail after the retry, 10.5 µs after reset release.
