# Band search: the confirming window rejected a band that the search had kept

The confirming window on the final code demanded the same count as the search, 32 + margin (37 with the default margin). A window's count is a whole number of fb edges in 32 reference cycles, so a band whose true rate lies between two counts reads either one, depending on the phase of fb at the window's start. A band just under the threshold can pass its search window and then read one count less in the confirming window. The calibration is then retried, and a second tip sets cal_fail on a band that works.

The logic bench showed it on the development parameter file (typical curves of the first ring) at N = 14. Band 6 runs 36.34 counts there and band 7 runs 33.60. With the reference a quarter period later than in the other runs, the search kept band 6 (a count of 37), the confirming window read 36, and the whole search ran again and kept band 6 a second time. en rose at 11.5 µs, against 7.3 to 7.6 µs at the other phases. The same happened at N = 10 with those curves scaled by 1.15, where band 13 runs 36.8 counts. If one window in three reads 37 on band 6, about one cold start in twenty at N = 14 ends in cal_fail.

The confirming window now accepts one count less than the search (36 with the default margin), because the final code has already passed a search window of its own. Band 0 is the exception: a final code of 0 means that every trial failed, so band 0 was never counted on its own and its confirming window keeps the full threshold. The calibration that cannot succeed still ends in cal_fail after one retry. Every cold start of the logic bench at every N and reference phase now calibrates once.
