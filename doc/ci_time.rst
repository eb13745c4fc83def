CI wall time
============

Wall time of `.ci/run` on a clean clone with an empty HOME, on the 8-core machine. signoff runs its
benches eight at a time, and the three lanes (about 1,100 to 1,300 CPU s each) are its longest
runs.

.. list-table::
   :header-rows: 1

   * - Landing
     - make test
     - signoff run
     - Whole CI
     - Verdict
   * - first lane at every corner (schematic)
     - 637 s (187 tests, 6 workers)
     - 1840 s
     - 2534 s
     - SIGNOFF OPEN, 5 of 29 rows met
   * - calibration, logic, model and block benches (schematic), clean clone before landing
     - 1022 s (380 passed, 4 failed, 3 listed misses, 6 workers)
     - 2434 s
     - about 3,550 s
     - SIGNOFF FAIL, 17 of 29 rows met
   * - tracked decode, own-step model, widened segment lines (schematic), first clean clone before landing
     - 283 s (419 passed, 3 listed misses, all cores, driver tests split by corner)
     - 1684 s (spec 1351 s, faults 333 s)
     - 2002 s
     - SIGNOFF FAIL, 18 of 29 rows met (a deemph state at slow and -40 C not settled)
   * - the same with both non-transition states held, second clean clone before landing
     - 257 s (422 passed, 3 listed misses)
     - 1640 s (spec 1297 s, faults 343 s)
     - 1928 s
     - SIGNOFF OPEN, 22 of 29 rows met, 3 of 4 faults caught (s8_data_swapped listed)
   * - segment logic sized for power, a pre-driver for each trimmed segment, delayed shunt turn-on (schematic), clean clone
     - 279 s (429 passed, 6 listed misses)
     - spec 1190 s, faults 273 s
     - 1773 s
     - SIGNOFF OPEN, 22 of 29 rows met, 3 of 4 faults caught (s8_data_swapped listed)
   * - the same with the listed misses expecting a failed assertion, second clean clone
     - 258 s (429 passed, 6 listed misses)
     - spec 1024 s, faults 270 s
     - 1580 s
     - SIGNOFF OPEN, 22 of 29 rows met, 3 of 4 faults caught (s8_data_swapped listed)
   * - drawn and extracted output stage, first clean clone
     - 261 s (458 passed, 6 listed misses)
     - sst_tx spec 1325 s, faults 334 s; tx_outstage under a minute
     - 1984 s
     - sst_tx SIGNOFF OPEN, 22 of 29 rows met, 3 of 4 faults caught (s8_data_swapped listed);
       tx_outstage SIGNOFF PASS
   * - the same after moving the header code into sst_tx/spice.py, second clean clone
     - 269 s (458 passed, 6 listed misses)
     - sst_tx spec 1306 s, faults 372 s; tx_outstage under a minute
     - 2009 s
     - as the first run, with the same figures; lane CPU 680, 607 and 811 s
   * - the extraction in Magic's ngspice format and the plots from make lane, third clean clone
     - 289 s (458 passed, 6 listed misses)
     - sst_tx spec 1224 s, faults 348 s; tx_outstage under a minute
     - 1930 s
     - as the first run, with the same figures; lane CPU 590, 546 and 702 s
   * - the tests of layout/finish.py added, fourth clean clone
     - 312 s (460 passed, 6 listed misses)
     - sst_tx spec 1422 s, faults 388 s; tx_outstage under a minute
     - 2198 s
     - as the first run, with the same figures; lane CPU 715, 684 and 824 s
   * - logic repairs, the three zqcal faults and the OpenROAD flow of tx_digital, first clean clone
     - 533 s (503 passed, 6 listed misses)
     - sst_tx spec 2199 s, faults 924 s; tx_outstage about a minute
     - 3764 s
     - SIGNOFF OPEN, 27 of 29 rows met, 6 of 7 faults caught (s8_data_swapped listed); lane CPU 1110, 1050
       and 1325 s; SIGNOFF PASS for tx_outstage
   * - the same with the decision-time measurement on sst_tx.wave's crossings, second clean clone
     - 497 s (503 passed, 6 listed misses)
     - sst_tx spec 2181 s, faults 1096 s; tx_outstage about a minute
     - 3876 s
     - as the first run, with the same figures; lane CPU 1010, 895 and 1144 s
   * - IBIS-AMI model, IBIS file, model repairs and datasheet, clean clone
     - 492 s (574 passed, 6 listed misses)
     - sst_tx spec 2353 s, faults 1131 s; tx_outstage about a minute
     - 4113 s
     - SIGNOFF OPEN, 28 of 29 rows met (ami_agreement met at every corner, supply ripple open), 6 of 7
       faults caught (s8_data_swapped listed); lane CPU 1135, 1043 and 1302 s; SIGNOFF PASS for
       tx_outstage
   * - tx_balance, the shunt-track step, edge measurement and benches on calibrated codes, clean clone
     - 647 s (672 passed, 9 listed misses)
     - sst_tx spec 3042 s, faults 1906 s; tx_outstage about a minute
     - 5713 s
     - SIGNOFF FAIL, exit 1: the zcal bench stopped at slow and 105 C on a time reversal of the
       co-simulation (now rerun on shorter steps), deemph_error and supply_ripple open, 25 of 29 items
       passed; 4 of 7 faults caught (pd_code_reversed lost to the same zcal error, s15_data_swapped
       stopped by the isolated-bit reading, s8_data_swapped listed); lane CPU 1573, 1372 and 1742 s;
       SIGNOFF PASS for tx_outstage
   * - shorter held states, zcal breakpoints, driver tests on shared runs, the tests beside the
       sign-off, clean clone of 368484b
     - 732 s (685 passed, 9 listed misses, four workers, beside the sign-off)
     - sst_tx spec 2049 s, faults 1211 s; tx_outstage 31 s
     - 3335 s (CPU: user 18,555 s, system 194 s)
     - SIGNOFF OPEN, 27 of 29 rows met (deemph_error and supply_ripple open), 5 of 7 faults caught
       (s15_data_swapped and s8_data_swapped listed); lane CPU 1076, 906 and 1145 s; SIGNOFF PASS for
       tx_outstage
   * - the same with the energy bench and the lane on zqcal's codes and track, clean clone of
       5f38dc3
     - 647 s (685 passed, 9 listed misses, four workers, beside the sign-off)
     - sst_tx spec 2026 s, faults 1136 s; tx_outstage 31 s
     - 3246 s (CPU: user 18,467 s, system 194 s)
     - as the run before, with the energy and lane figures at tt below; lane CPU 977, 885 and 1118 s;
       SIGNOFF PASS for tx_outstage
   * - block runs side by side, isolated bits in two runs, clean clone of 495ea5c
     - 959 s (699 passed, 9 listed misses, four workers, beside the sign-off)
     - sst_tx spec 2095 s, faults 698 s; tx_outstage 33 s
     - 2868 s (CPU: user 18,760 s, system 210 s)
     - as the run before; lane CPU 1041, 905 and 1095 s; SIGNOFF PASS for tx_outstage
   * - isolated bits in four runs, training side by side, the tests at the lowest priority, clean
       clone of 0bfb5b2
     - 2478 s (700 passed, 9 listed misses, four workers at nice 19, beside the sign-off)
     - sst_tx spec 1949 s, faults 558 s; tx_outstage 35 s
     - 2587 s (CPU: user 19,088 s, system 230 s)
     - SIGNOFF OPEN, 27 of 29 rows met (deemph_error and supply_ripple open), 5 of 7 faults caught
       (s15_data_swapped and s8_data_swapped listed); lane CPU 1072, 942 and 1194 s; SIGNOFF PASS for
       tx_outstage
   * - the same with an unused wrapper of the isolated-bit runs dropped, clean clone of 485bc50
     - 2485 s (700 passed, 9 listed misses, four workers at nice 19, beside the sign-off)
     - sst_tx spec 2027 s, faults 541 s; tx_outstage 45 s
     - 2659 s (CPU: user 19,518 s, system 233 s)
     - as the run before, with the same figures; lane CPU 1170, 1015 and 1262 s; SIGNOFF PASS for
       tx_outstage
   * - retimed segment lines, the landing's CI run of 779909b
     - 3482 s (720 passed, 7 failed, 22 listed misses, four workers at nice 19, beside the sign-off)
     - sst_tx about 2,840 s; tx_outstage 36 s
     - 3571 s
     - exit 1 on `make test` (line skew at slow and fast, tx_clkbuf's resized reference); SIGNOFF PASS
       for tx_outstage
   * - one line-skew run a corner, s8_data_swapped on the impedance test, clean clone of e5bf93b
     - 3298 s (729 passed, 25 listed misses, four workers at nice 19, beside the sign-off)
     - sst_tx spec 2233 s, faults 559 s; tx_outstage 40 s
     - 3383 s (CPU: user 22,912 s, system 234 s)
     - SIGNOFF FAIL on the pending list alone (supply_ripple met at every point), 29 of 29 rows met,
       7 of 7 faults caught; lane CPU 1380, 1288 and 1447 s; SIGNOFF PASS for tx_outstage
   * - supply_ripple off the pending list, the longest test modules first on eight workers, clean
       clone of 9c1d455
     - 2896 s (729 passed, 25 listed misses, eight workers at nice 19, beside the sign-off)
     - sst_tx spec 2164 s, faults 566 s; tx_outstage 40 s
     - 2977 s (CPU: user 22,352 s, system 218 s)
     - SIGNOFF PASS, 29 of 29 rows met, 7 of 7 faults caught; lane CPU 1321, 1254 and 1413 s; SIGNOFF
       PASS for tx_outstage
   * - the driver power test ahead of the other driver groups, clean clone of 400e0ec
     - 2836 s (729 passed, 25 listed misses, eight workers at nice 19, beside the sign-off)
     - sst_tx spec 2103 s, faults 586 s; tx_outstage 38 s
     - 2916 s (CPU: user 21,896 s, system 222 s)
     - SIGNOFF PASS, as the run before, with the same figures; SIGNOFF PASS for tx_outstage
   * - the landing's CI run of 485c1c2
     - 3097 s (728 passed, 1 failed, 25 listed misses, eight workers at nice 19, beside the sign-off)
     - tx_outstage 32 s
     - 3174 s
     - exit 1 on `make test`: the extraction test's own `signoff extract` timed out after 600 s
       (Design failures, Extraction starved beside the sign-off); SIGNOFF PASS for tx_outstage
   * - run overheads cut (replica ops, KLU, the line-skew load, one serializer run a corner), the
       extraction in the set-up, tx_outstage beside sst_tx, clean clone of 5dad061
     - 2843 s (729 passed, 25 listed misses, eight workers at nice 19, beside the sign-off)
     - sst_tx spec 2194 s, faults 568 s; tx_outstage beside it (90 s of spec, 51 s of faults)
     - 2895 s (CPU: user 21,991 s, system 240 s)
     - SIGNOFF PASS, 29 of 29 rows met, 7 of 7 faults caught, with the same figures as the run of
       400e0ec; lane CPU 1332, 1254 and 1424 s; SIGNOFF PASS for tx_outstage
   * - tx_mux2's output PMOS at 1.68 um, clean clone of a90fbfd
     - 2102 s (731 passed, 23 listed misses, eight workers at nice 19, beside the sign-off)
     - sst_tx spec 1722 s, faults 354 s; tx_outstage beside it (66 s of spec, 61 s of faults)
     - 2145 s (CPU: user 15,766 s, system 180 s)
     - SIGNOFF PASS, 29 of 29 rows met, 7 of 7 faults caught; lane CPU 1094, 1021 and 1189 s; SIGNOFF
       PASS for tx_outstage
   * - the serializer tests on one run a corner, clean clone of ee33832
     - 1914 s (731 passed, 23 listed misses, eight workers at nice 19, beside the sign-off)
     - sst_tx spec 1420 s, faults 339 s; tx_outstage beside it (43 s of spec, 36 s of faults)
     - 1950 s (CPU: user 13,651 s, system 145 s)
     - SIGNOFF PASS, 29 of 29 rows met, 7 of 7 faults caught; lane CPU 890, 819 and 936 s; SIGNOFF
       PASS for tx_outstage
   * - inverter pre-drivers, tx_seglate removed, balance table regenerated, clean clone of 74d0c6a
     - 2157 s (736 passed, 21 listed misses, eight workers at nice 19, beside the sign-off)
     - sst_tx spec 1655 s, faults 578 s; tx_outstage beside it (48 s of spec, 40 s of faults)
     - 2272 s (CPU: user 17,106 s, system 182 s)
     - SIGNOFF PASS, 29 of 29 rows met, 7 of 7 faults caught; lane CPU 1058, 993 and 1154 s; SIGNOFF
       PASS for tx_outstage
   * - the docs of that run and one parametrised shunt-edge test, clean clone of 134cedb
     - 2273 s (736 passed, 21 listed misses, eight workers at nice 19, beside the sign-off)
     - sst_tx spec 1749 s, faults 591 s; tx_outstage beside it (65 s of spec, 42 s of faults)
     - 2383 s (CPU: user 17,952 s, system 197 s)
     - SIGNOFF PASS, 29 of 29 rows met, 7 of 7 faults caught; lane CPU 1092, 1062 and 1233 s; SIGNOFF
       PASS for tx_outstage
   * - CPU cuts of every deck family, the 3 Gb/s rows pending, clean clone of 3806e70 on six cores
       (`taskset -c 2-7`) beside a second clone on two
     - 2338 s (756 passed, 21 listed misses, six workers at nice 19, beside the sign-off)
     - sst_tx spec 1733 s, faults 483 s; tx_outstage beside it (114 s of spec, 45 s of faults)
     - 2431 s (CPU: user 13,429 s, system 165 s)
     - SIGNOFF OPEN, every 2.5 Gb/s row met (29 of 44 spec items, the 15 rows of the 3 Gb/s mode
       pending), 7 of 7 faults caught; lane CPU 834, 821 and 948 s; SIGNOFF PASS for tx_outstage
   * - the same commit, clean clone on two cores (`taskset -c 0,1`) beside the six-core run
     - 6856 s (756 passed, 21 listed misses, two workers at nice 19, beside the sign-off)
     - sst_tx spec 4962 s, faults 955 s; tx_outstage beside it (205 s of spec, 17 s of faults)
     - 6947 s, 115.8 minutes (CPU: user 13,529 s, system 150 s)
     - as the six-core run, with the same figures; SIGNOFF PASS for tx_outstage
   * - runs shared through the run store, clean clone of e44be72 on eight cores, nothing else
       running
     - 1369 s (765 passed, 21 listed misses, eight workers at nice 19, beside the sign-off)
     - sst_tx spec 1028 s, faults 400 s; tx_outstage beside it
     - 1460 s (CPU: user 10,724 s, system 139 s)
     - SIGNOFF OPEN, every 2.5 Gb/s row met (29 of 44 spec items), 7 of 7 faults caught, values.csv
       the same as the run of 3806e70; lane CPU 773, 476 and 881 s; SIGNOFF PASS for tx_outstage
   * - the same commit, clean clone on two cores (`taskset -c 0,1`)
     - 5348 s (765 passed, 21 listed misses, two workers at nice 19, beside the sign-off)
     - sst_tx spec 3583 s, faults 882 s; tx_outstage beside it (119 s of spec, 12 s of faults)
     - 5401 s, 90.0 minutes (CPU: user 10,596 s, system 126 s)
     - as the eight-core run, with the same values.csv; SIGNOFF PASS for tx_outstage
   * - the energy bench's split of the pre-drivers and fault runs sharing the spec phase's runs,
       clean clone of 1438ef5 on six cores (`taskset -c 2-7`) beside the two-core run
     - 1783 s (771 passed, 21 listed misses, six workers at nice 19, beside the sign-off)
     - sst_tx spec 1304 s, faults 380 s; tx_outstage beside it
     - 1817 s (CPU: user 10,140 s, system 132 s)
     - as the run of e44be72, with the same values.csv; SIGNOFF PASS for tx_outstage
   * - review mends (one child_cpu, the energy bench's shared window mean), clean clone of efe7016
       on eight cores
     - 1488 s (772 passed, 21 listed misses, eight workers at nice 19, beside the sign-off)
     - sst_tx spec 1143 s, faults 394 s; tx_outstage beside it
     - 1572 s (CPU: user 11,655 s, system 154 s)
     - as the run of e44be72, with the same values.csv; SIGNOFF PASS for tx_outstage
   * - tx_balance by class, clean clone of a781ebd on eight cores, three supply-bench mismatch
       samples beside it for its first 10 minutes
     - 1831 s (780 passed, 20 listed misses, eight workers at nice 19, beside the sign-off)
     - sst_tx spec 1360 s, faults 451 s; tx_outstage beside it
     - 1884 s (CPU: user 13,937 s, system 181 s)
     - SIGNOFF FAIL: every 2.5 Gb/s row met (29 of 44 spec items), 7 of 8 faults caught, because
       fault_ripple read the spec phase's supply runs from the run store; SIGNOFF PASS for
       tx_outstage
   * - fault_ripple remakes the netlists, clean clone of 1c71205 on eight cores, nothing else
       running
     - 1735 s (780 passed, 20 listed misses, eight workers at nice 19, beside the sign-off)
     - sst_tx spec 1232 s, faults 1192 s; tx_outstage beside it
     - 2461 s, 41.0 minutes (CPU: user 13,932 s, system 166 s)
     - SIGNOFF OPEN, every 2.5 Gb/s row met (29 of 44 spec items, the 15 rows of the 3 Gb/s mode
       pending), 8 of 8 faults caught; lane CPU 962, 901 and 1082 s; SIGNOFF PASS for tx_outstage
   * - review mends (the generator's search, the energy bench's cell list), clean clone of 163b731
       on eight cores, nothing else running
     - 1714 s (780 passed, 20 listed misses, eight workers at nice 19, beside the sign-off)
     - sst_tx spec 1173 s, faults 1212 s; tx_outstage beside it
     - 2420 s, 40.3 minutes (CPU: user 13,616 s, system 160 s)
     - as the run of 1c71205, with the same values.csv; SIGNOFF PASS for tx_outstage
   * - no run store, tt on the nominal track, two balance leg sets, energy over 128 bits, fault_ripple
       as a test at tt, clean clone of 3c0a861 on eight cores (four energy runs of the next commit
       beside it for its last 13 minutes)
     - 3319 s (779 passed, 19 listed misses, eight workers at nice 19, beside the sign-off)
     - sst_tx spec 2952 s, faults 658 s; tx_outstage beside it
     - 3672 s, 61.2 minutes (CPU: user 25,788 s, system 240 s)
     - SIGNOFF OPEN, every 2.5 Gb/s row met (30 of 45 spec items, the 15 rows of the 3 Gb/s mode
       pending), 8 of 8 faults caught; lane CPU 1489, 1431 and 1602 s; SIGNOFF PASS for tx_outstage
   * - the flow on four threads, the shunt step's rule on split bounds and its zq_pd check, the
       logic bench's new cases and three logic faults, the AMI model's refusals, clean clone of
       5141962 on eight cores, nothing else running
     - 4214 s (891 passed, 19 listed misses, eight workers at nice 19, beside the sign-off)
     - sst_tx spec 2936 s, faults 842 s; tx_outstage beside it
     - 4288 s, 71.5 minutes (CPU: user 32,041 s, system 269 s)
     - SIGNOFF OPEN, every 2.5 Gb/s row met (30 of 45 spec items, the 15 rows of the 3 Gb/s mode
       pending), 11 of 11 faults caught; lane CPU 1677, 1667 and 1812 s; SIGNOFF PASS for
       tx_outstage
   * - tap_hi on vddtx and the bounds mixed from vdd and vddtx, six zcal rows with the supplies
       apart, the supply bench into the channel, s15's requests delayed on both edges, the balance
       table fitted into the channel; clean clone of a2d8fec on eight cores, nothing else running
     - 2319 s (901 passed, 18 listed misses, eight workers at nice 19, beside the sign-off)
     - sst_tx spec 1610 s, faults 491 s; tx_outstage beside it
     - 2355 s, 39.3 minutes (CPU: user 17,564 s, system 179 s)
     - SIGNOFF OPEN, every 2.5 Gb/s row met (36 of 51 spec items, the 15 rows of the 3 Gb/s mode
       pending), 11 of 11 faults caught; lane CPU 915, 886 and 1003 s; SIGNOFF PASS for
       tx_outstage
   * - one channel load for the lane and the supply bench (the lane's), the balance table fitted
       again on it; clean clone of df139d8 (``git clone`` beside ../shared, ``HOME=$(mktemp -d)
       bash .ci/run``) on eight cores, nothing else running
     - 2387 s (901 passed, 18 listed misses, eight workers at nice 19, beside the sign-off)
     - sst_tx spec 1643 s, faults 533 s; tx_outstage beside it
     - 2429 s, 40.5 minutes (CPU: user 17,859 s, system 180 s)
     - SIGNOFF OPEN, every 2.5 Gb/s row met (36 of 51 spec items, the 15 rows of the 3 Gb/s mode
       pending), 11 of 11 faults caught; lane CPU 925, 865 and 986 s; SIGNOFF PASS for
       tx_outstage
   * - the committed IBIS file compared with fresh tx_driver edge runs in tests/test_ibis.py and
       written again, the ripple rows' bit window in the datasheet; clean clone of 4d9bccd on eight
       cores, nothing else running
     - 1906 s (911 passed, 18 listed misses, eight workers at nice 19, beside the sign-off)
     - sst_tx spec 1364 s, faults 374 s; tx_outstage beside it
     - 1938 s, 32.3 minutes (CPU: user 14,430 s, system 156 s)
     - SIGNOFF OPEN, every 2.5 Gb/s row met (36 of 51 spec items, the 15 rows of the 3 Gb/s mode
       pending), 11 of 11 faults caught; lane CPU 764, 739 and 813 s; SIGNOFF PASS for
       tx_outstage
   * - the IBIS check reads the file once; clean clone of 76fa7d7 on eight cores, nothing else
       running
     - 2203 s (911 passed, 18 listed misses, eight workers at nice 19, beside the sign-off)
     - sst_tx spec 1665 s, faults 366 s; tx_outstage beside it
     - 2252 s, 37.5 minutes (CPU: user 16,795 s, system 178 s)
     - as the run of 4d9bccd, with the same figures; lane CPU 982, 976 and 1070 s

In the run before the second landing `make test` failed on four shunt-to-drive tests, which probed a net name that
the redrawn output stage no longer has, so .ci/run stopped before signoff. signoff was then run
whole in the same clone, where it failed on rows not yet listed as open and on a fault patch that
no longer applied. Both were mended, and the pending list was set from that run. The whole figure
is the sum of the two steps and the set-up, over the 45 minutes aimed at. The third landing spreads
the tests over every core, with the driver tests split by corner, and cuts the lane's step and level
runs, which brings the whole of CI to 32 minutes.

The two runs of the logic repairs missed the 45 minutes aimed at. The lane decks are the same as in
the landing before, and they gave the same figures, but took 1110, 1050 and 1325 CPU s in the first
run and 1010, 895 and 1144 in the second, against 715, 684 and 824, so this machine ran them 1.3 to
1.6 times slower. `make test` grew from 312 to 497 and 533 s and the spec phase from 1422 to 2181 and
2199 s, in about that proportion. What this landing added to the spec phase is small beside that:
the flow bench took 455 and 553 s on 2 cores and ended before the energy bench, which ends the
phase. The fault phase grew more, from 388 to 924 and 1096 s. Its three new logic faults took about
a minute each at its start, and its longest runs are still the model reruns of s8_data_swapped and
s15_data_swapped (up to 9 minutes each), which this landing did not change. Why those slowed more
than the rest was not found out.

The run of the IBIS-AMI landing took 68.6 minutes, again over the 45 minutes aimed at. The lane
bench's AMI part (the parameter file, a g++ build of about a second and the pyibis-ami run) adds a
few CPU seconds to each lane, and the tests of the model, the IBIS file and the long PRBS patterns
add about ten seconds to `make test`. The lanes took 1135, 1043 and 1302 CPU s, 4 to 17% more than
in the run before on the same decks, and the spec phase 2353 s against 2181 s, so most of the
growth again follows the machine. The longest test is still the segment logic power run of
tests/test_driver.py (509 s in a run of `make test` outside CI), which sets the length of
`make test`.

The run folders of that spec phase give each bench's start and end. signoff kept eight benches
running from 10:39:49 to 11:19:02, and the runs add up to about 17,400 bench-seconds (the flow
counted twice for its two cores): deemph 4,150 (six runs of 630 to 770 s), the lanes 3,550, supply
2,840, zcal 2,700 (six corner runs and ten mismatch samples of about 160 s), rloss 1,360, the model
1,080, the flow 1,090, energy 560 and logic 50. Eight slots cannot run that in under about 2,200 s,
so the phase is bound by the total work and not by one long bench. The deemph, rloss and supply
benches each search their own codes near 50 ohm before they measure. In the deemph run at tt and
-40 C the search took 212 of its 745 s, so taking zqcal's codes instead, as the lane does, would
cut about a quarter of those runs.

The spec phase of the tx_balance landing took 3042 s against 2353 s before, and the whole of CI
95.2 minutes, well over the 45 minutes aimed at. The deemph bench now also runs a transient of isolated
non-transition bits through settings 1 to 16 (about 300 CPU s a point) and took 910 to 1100 CPU s
a point at six points, although its own code search is gone. The model and lane benches take the
same isolated levels (about 240 to 280 CPU s more a corner, lanes 1372 to 1742 CPU s), the supply
bench runs a replica table and the zqcal search before its transient (380 to 410 CPU s a point),
and the zcal bench's loop runs the third calibration step. rloss fell to 86 to 157 CPU s a point
without its search. No bench was cut to make the time.

Cutting the run back
--------------------

The clean-clone run of commit 368484b (`time bash .ci/run` with an empty HOME) took 3335 s, or
55.6 minutes, against 95.2 minutes before and the 45 minutes aimed at. Its CPU time was 18,749 s
(user and system), against about 30,300 s. The run of commit 5f38dc3, which adds the energy bench
and the lane on zqcal's codes and track, took 3246 s (54.1 minutes) and 18,661 s of CPU. In that run
the set-up took 52 s. `make test` now starts together with signoff's run of sst_tx and takes four
workers, because its longest groups left most workers idle at its end. It finished after 647 s,
well inside the spec phase. The spec phase took 2026 s, the fault phase 1136 s and tx_outstage
31 s. No row, point, mismatch sample, bench or fault was dropped, and every row met before is still
met.

The five longest runs of the spec phase of the second run, as wall and CPU seconds:

.. list-table::
   :header-rows: 1

   * - run
     - wall
     - CPU
   * - lane, fast
     - 1330 s
     - 1118 s
   * - lane, tt
     - 1169 s
     - 977 s
   * - lane, slow
     - 1073 s
     - 885 s
   * - model, fast
     - 680 s
     - 473 s
   * - deemph, tt at -40 C
     - 668 s
     - 663 s

The deemph runs took 506 to 594 CPU s a point in the first run, against 910 to 1100 before. The bench holds the two
transition states at setting 0 only, because every segment drives on a transition bit at every
setting (settings 1 to 16 matched setting 0 within 0.045 mV on each pad at seven points). The
non-transition states hold 3 ns on rows that shunt nothing, 12 ns on rows where s1 alone shunts, and
12 ns and then 7 ns on the other rows (*Design failures*, Non-transition state of the weak track not
settled). That halves the work of the settled run. Against the bench before, run at the same seven
points with the same codes, the pads moved by at most 0.082 mV (slow at -40 C, setting 5), the
settled de-emphasis by at most 0.0026 dB and error_db by at most 0.00015 dB.

The isolated-bit run lost its four lead-in bits, 2.5% of its work, and still takes 215 to 364 CPU s,
far from the 100 CPU s aimed at. It needs an 8-bit block for each of settings 1 to 16. Shorter
blocks were tried at slow and 105 C: 6 bits saved 23% but moved setting 15's low isolated bit by
0.071 dB, and 7 bits by 0.117 dB, against the 0.05 dB allowed, because a pair read so soon after a
setting change still depends on the bits around the change. A maximum step of 40 or 50 ps took 6%
more work and moved a setting by up to 0.097 dB at slow and -40 C, trtol=14 saved 4% for 0.013 dB
and was not taken, and Gear integration took 40% more work. The same run is the largest block run
of the lane and model benches, which now print cpu_LABEL_s for every block run and cpu_lane_s for
the lane's transient. Their block runs took 367 to 466 CPU s a corner in the second run, so they
miss the 300 CPU s aimed at by the isolated run's share.

The zcal loop has a breakpoint on every comp_clk edge (*Design failures*, Loop of the zcal bench
stopped by a time reversal at slow and 105 C), which removed the three failed runs at slow and
105 C and about 10% of the Newton iterations everywhere else. The zcal runs took 136 to 186 CPU s.
The driver tests share one held run between the timing and shunt-gate tests, solve the DC points of
a test in one deck, and run the segment-logic power test on 40 bits (doc/sweeps.rst holds the whole
period from `make driver-power`). Their longest group fell from 402 to about 158 s. rloss is left
as it is, because four operating points with gmin stepping take 49 of its 53 s.

The fault phase is now the longest part after the spec phase. signoff plants all seven faults at
once but runs the points of one fault two at a time, so s15_data_swapped and s8_data_swapped ran the
model bench at tt and slow and then at fast (738 and 782 s wall there in the first run), and
pd_code_reversed ran zcal at six points in three pairs. The model bench at fast after one at tt or
slow sets the phase at 1136 to 1211 s. The spec phase ends with the energy and flow benches, which
signoff starts last, in the order of the specification's rows. Energy took 398 s on its own code
search in the first run and 315 s on zqcal's codes in the second, the flow 319 and 338 s.

These figures moved by more than the tolerances:

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - after
     - reason
   * - zcal loop_us, tt mismatch sample 4
     - 3.72905 us
     - 3.83146 us
     - the RTL's outputs now land on breakpoints, and one decision near balance flipped during
       tracking; the codes (27/22) and the track are the same
   * - zcal solver_retries, slow at 105 C
     - 3
     - 0
     - the loop no longer stops at a comp_clk edge
   * - supply currents of a held state, one sample at its end
     - up to 4.8% apart
     -
     - trapezoidal integration rings on the supply currents from step to step (about 0.16 mA on
       vddtx), so a new time grid moves a single sample; averaged over time they agree within
       0.10%, and no figure of the benches reads them
   * - segment logic power, tests/test_driver.py
     - 1.138 mW (127 bits)
     - 1.129 mW (40 bits)
     - the test averages over 40 bits of the same density of transitions
   * - energy per bit, tt, setting 16
     - 8.06 pJ/bit (codes 25/20, nominal track, balance code 12)
     - 8.94 pJ/bit (codes 26/21, strong track, balance code 14)
     - the energy bench takes zqcal's codes and track, as the chip does, in place of its own code
       search (second run)
   * - lane at tt: eye height, eye width, model and AMI agreement
     - 514.3 mVppd, 0.856 UI, 0.09%, 3.56%
     - 514.8 mVppd, 0.862 UI, 0.45%, 3.94%
     - the lane runs on zqcal's strong track at tt, as the model does (*Design failures*, Lane at tt
       on the codes' track instead of zqcal's); second run

Every other figure of the spec table in both runs equals that of the run before (lane eyes 476.8
and 569.2 mVppd at slow and fast, model eyes at 1e-12 390.7, 359.5 and 426.8 mVppd, impedance 48.43
to 50.69 ohm, return loss 17.25 to 21.26 dB, deemph error 1.4178 dB, ripple 15.22%).

Two changes would bring the run nearer 45 minutes, and neither was made. The block runs of the
model bench after the code search (front, step, channel sweep, levels and the isolated bits, in two
halves) are independent of one another and could run at once, and the zcal loop could run beside
its offset run. Both would shorten the fault phase, whose machine is mostly idle.

Block runs side by side
-----------------------

The benches now run their independent block runs at once, each in a forked worker with a run
folder of its own and one single-threaded ngspice (sst_tx/parallel.py). The model and lane benches
run the front, step, channel sweep and level runs together with the isolated bits, which are read
in four transients of four settings each, and score the seventeen settings of the training side by
side. The deemph bench runs its settled states, the four isolated-bit transients, the two s8 states
and the pad impedance at once. The zcal bench runs the loop beside the comparators' offset
staircases, and then the leg points, the pad impedance and the two s8 states. The energy bench's
front and step runs go together. A worker's CPU seconds are those of its own process and its
children, so every cpu_LABEL_s keeps its meaning. `SST_TX_WORKERS` caps the workers of a group,
and 1 runs the blocks in turn in the bench's own process.

`make test` runs at nice 19 beside the sign-off. It then takes the cores that the benches leave idle,
at the end of the spec phase and in the fault phase, instead of slowing the benches. It took 2478 s
in place of 647 to 959 s and still ended before signoff's run of sst_tx.

The clean-clone run of commit 0bfb5b2 (`time bash .ci/run` with an empty HOME) took 2587 s, or 43.1
minutes, within the 45 minutes aimed at. The landing's own run, of commit 485bc50, which only drops
an unused function, took 2659 s (44.3 minutes, CPU 19,751 s), with the same figures. Its spec phase
took 2027 s and its fault phase 541 s, its lanes 1422 to 1622 s of wall time, so the margin to the
45 minutes is under a minute on a busier day of this machine. The phases of the run of 0bfb5b2 follow. The set-up took 45 s, the spec phase 1949 s, the fault
phase 558 s and tx_outstage 35 s. The CPU time was 19,318 s (user 19,088 s, system 230 s). No row,
point, mismatch sample, bench or fault was dropped, and every row met before is still met. A first
clean clone with the isolated bits in two runs, the training in turn and the tests at normal
priority (commit 495ea5c) took 2868 s, with a spec phase of 2095 s and a fault phase of 698 s.

The five longest runs of the spec phase of commit 0bfb5b2, as wall and CPU seconds:

.. list-table::
   :header-rows: 1

   * - run
     - wall
     - CPU
   * - lane, fast
     - 1487 s
     - 1194 s
   * - lane, tt
     - 1420 s
     - 1072 s
   * - lane, slow
     - 1270 s
     - 942 s
   * - model, fast
     - 512 s
     - 590 s
   * - deemph, slow at -40 C
     - 430 s
     - 538 s

The lanes are now the longest runs by far, because their transient through tx_top (469 to 603 CPU s)
is one ngspice run. The model benches took 450 to 512 s against 582 to 675 s before, and the deemph
benches 234 to 430 s against 598 to 668 s. Their CPU time grew, because each of the four isolated-bit
transients starts from its own operating point and has its own tail (250.6 against 235.9 CPU s at tt
on an idle machine, 304.1 against 236.6 s in the model bench of the whole run). The spec phase ends with the flow, which
signoff starts last. In the fault phase pd_code_reversed's zcal runs and s8_data_swapped's model runs
at tt and then at fast end about 20 s apart.

These figures moved:

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - after
     - reason
   * - deemph error_db, slow at -40 C (isolated setting 16)
     - 1.4178 dB (setting 16 at -4.6028 dB)
     - 1.4191 dB (-4.6015 dB)
     - a run of four settings starts from setting 0, so the first setting of each run follows
       steady setting-0 data instead of the setting before it
   * - deemph error_db, slow at 105 C (isolated setting 9)
     - 0.95 dB (setting 9 at -1.92 dB)
     - 0.9597 dB (-1.91 dB)
     - the same; setting 9 starts the third run
   * - isolated level of setting 9 at tt, model bench
     - -2.42 dB
     - -2.43 dB
     - the same

All of them are within the 0.05 dB allowed for the isolated bits. Every settled figure, and every
figure of the spec table other than deemph_error, equals that of the run of commit 5f38dc3 at the
precision that the README gives (lane eyes 514.8, 476.8 and 569.2 mVppd, model eyes at 1e-12 390.7, 359.5 and 426.8 mVppd,
impedance 48.43 to 50.69 ohm, return loss 17.25 to 21.26 dB, ripple 15.22%, energy 8.94 pJ/bit).
The twelve zcal points at tt in `signoff sim` (two temperatures and ten mismatch samples) gave the
same codes, tracks, impedances and loop times as that run, and the model bench at tt the same eye
and training.

Three changes that cut CPU time were tried and not kept:

- ``.option noopiter`` on the replica decks halved their time (20.8 against 10.2 CPU s for the code
  rows at fast), but gmin stepping alone then found another operating point at some codes. At tt
  the rows moved by up to 10.3 mV (pull-down code 39) and a shunt row by 6.3 mV, and the table stopped
  on its own check (shunt row 26/18, the pin moves with the bound select). Source stepping moved the
  rows by up to 0.15 mV, 118 of 128 rows by more than 2 uV, so the replica decks keep their options.
- Source stepping (``.option gminsteps=0 noopiter``) on every tx_driver deck under KLU took s8's
  drive state at tt and -40 C from 42.5 to 11.7 CPU s, with the pads within 10 nV. At slow and -40 C
  it failed on every deck of the deemph bench, ngspice fell back on its transient operating point,
  and the bench took 620 CPU s against 476 s.
- KLU on the zcal loop deck took 46.8 CPU s against 44.3 s, with the same codes.

Each zcal point spends about a third of its CPU time on the two s8 states (66 of 174 CPU s at tt and
-40 C on an idle machine), most of it in their operating points under gmin stepping. A deck that
held both states behind one operating point would save one of them at every zcal and deemph point,
and was not built.

Retimed segment lines
---------------------
The retimed lines add 712 devices to tx_top (2825 against 2113): eleven line multiplexers, four
stream flops and two previous-slot multiplexers, each a tx_mux2 of 36 devices, the 152 of
tx_linedec and one inverter per line in every segment cell, less tx_segdata, tx_serbuf and the
two old 2:1 multiplexers. The lane bench at tt on a busy machine, before the stream flops, took
724.8 CPU s in its transient (5.2 s a bit at 140 bits, within the 8 s of the budget) and 596.4 CPU s
in its block runs (against 392.6 s before), of which the front run took 103.1 s, because its load now
holds the six segment cells, and the isolated bits 353.2 s. The block runs are over their 300 s budget.
A clean-clone run of commit 9f596e2 was started (`time bash .ci/run` with an empty HOME), and its
model and lane benches stopped in the front run at every corner (Design failures, Front run too short
for the stream flops' latency).

The CI run of commit 779909b took 3571 s (59.5 minutes) and failed in `make test`, on the line-skew
test at slow and fast and on tx_clkbuf's resized reference (Design failures). Its tests took 3482 s
on four workers beside the sign-off and ended 631 s after it. The nine line-skew runs, one per
corner and setting, took 215 to 275 CPU s each, about 2,200 CPU s in all, and the three PRBS7 runs
of the serializer test 335 to 390 s, all in one xdist group. Three changes cut the work:

- The line-skew test makes one transient a corner and steps the setting between words (bits 6 and
  7 of each word, which the reading skips). Its three runs took 344, 345 and 473 CPU s on a busy
  machine, and every skew figure moved by at most 0.2 ps.
- s8_data_swapped, which the model's eye did not catch, now aims at the pads' impedance test at tt,
  two DC points in place of three model runs in the fault phase.
- The model's isolated bits were tried in 5-bit blocks, and went back to the rows' 8-bit blocks
  (Design failures, Isolated bits in 5-bit blocks for the model).

The clean-clone run of commit e5bf93b took 3383 s (56.4 minutes) and 23,146 s of CPU (user 22,912 s,
system 234 s). The set-up took 45 s, the spec phase 2233 s, the fault phase 559 s and tx_outstage
40 s. `make test` passed (729 passed, 25 listed misses) in 3298 s and ended 505 s after the
sign-off, because the three PRBS7 runs of the serializer test shared one xdist group and the last
of them started about 49 minutes into the run. The sign-off of sst_tx failed on its pending list
alone: supply_ripple was met at every point (5.83 to 8.93%) and its pending row had to go. In the
spec phase the three lanes held their slots for 1755 to 1846 s (1288 to 1447 CPU s), and the
energy bench, which signoff starts only when a lane ends, took the last 422 s. The three model
benches took 575 to 646 CPU s, against the 300 s of the plan's budget for the block runs and model.

The tests now hand out the modules of the longest transistor runs first, the PRBS7 runs are a
group a corner, and `make test` runs on eight workers at the lowest priority. The clean-clone run of
commit 9c1d455 took 2977 s (49.6 minutes) and 22,570 s of CPU, and signed off: every row met at every
point and every listed fault caught. The set-up took 41 s, the spec phase 2164 s, the fault phase
566 s and tx_outstage 40 s. `make test` took 2896 s and ended 164 s after the sign-off, on the driver
power test (116 s), which started last. That test now goes ahead of the other driver groups. The
clean-clone run of commit 400e0ec, with that order, took 2916 s (48.6 minutes) and 22,118 s of CPU,
and signed off with the same figures. `make test` still ended 146 s after the sign-off: at the
lowest priority its workers get almost no CPU while the benches run, so the three PRBS7 runs, handed
out first, still ended in the last two minutes.

The run is 4.6 minutes over the 45 aimed at, and the work itself sets that. At 22,570 CPU s the
eight cores need 47 minutes even if none is ever idle. The spec phase ends about 7 minutes after the
lanes, because signoff starts the energy bench only when a lane frees its slot. What is left to cut
is in the benches' block runs: the model and lane benches take 560 to 646 CPU s of block runs a
corner against the plan's 300 s, of which the isolated bits are 324 to 332 s and the front run about
118 s, and each zcal and deemph point spends about a third of its time on the two s8 states. The
5-bit blocks that would have cut the isolated bits by almost half were tried and dropped (Design
failures).

Run overheads
-------------

The landed CI run of 485c1c2 failed on its extraction test alone (Design failures, Extraction
starved beside the sign-off). The extraction is now made in the set-up phase, and six overheads of
the runs were cut, each checked against the run it replaces on a quiet machine:

- The replica tables' operating points skip the plain Newton pass from the last solution, which ran
  out of iterations on every row and left each point to gmin stepping anyway. A table run at tt and
  105 C took 9.5 CPU s against 21.4, and its shunt rows 5.1 against 11.4, every row within 1 uV.
  Every bench on zqcal's codes makes both, so the codes of a lane or model bench now take 23 to
  25 CPU s against 33 to 42.
- KLU on the comparators' offset staircases: 13.0 CPU s against 19.5 a staircase, every vector the
  same to 4 nV.
- KLU on the serializer bench: 329 against 362 CPU s for the PRBS7 run at tt, the same waveforms.
- The line-skew test loads the lines with tx_driver's input stage (the elements on a segment line,
  placed as the front run places them) instead of the whole driver: 248 to 266 CPU s a corner
  against 337 to 351, with every skew figure the same or within 0.1 ps.
- The serializer tests read one run a corner, the three words and then the PRBS7 words (71.1 ns),
  in place of a 20 ns run and a 61.5 ns run: 337 and 379 CPU s at slow and fast.
- tx_outstage's sign-off runs beside sst_tx's instead of after it.

The isolated bits were also tried in two transients of eight settings and kept in four (Design
failures, Isolated bits in two transients instead of four). Other overheads measured and left:
the operating point of tx_top takes about 55 CPU s of each lane and energy run by gmin stepping,
and a transient operating point after source stepping finds one in 19 s but leaves some internal
nets of the segment controls at other levels (up to 1.2 V apart), so it was not taken; looser tolerances
(reltol 2e-3, trtol 14) save 15 to 20% of an isolated-bit run but move its pad record by up to 14 mV
at the edges, so they were not taken either.

The clean-clone run of commit 5dad061 took 2895 s (48.3 minutes) and 22,231 s of CPU, and signed
off with the same figures as before. The set-up took 52 s, the spec phase 2194 s and the fault phase
568 s, and `make test` ended 80 s after the sign-off. The cuts did not show in the total: the same
benches took more CPU than in the run of 400e0ec wherever they were not cut (zcal's mismatch samples
153 to 202 CPU s against 117 to 147, the lane and model step runs 29 to 31 against 25 to 26 s),
while a zcal point's decks took 148 CPU s run one at a time on a quiet machine. The machine's speed
under a full load moves the whole by more than these cuts. At about 22,000 CPU s the eight cores
need 46 minutes with none idle, so the 45 minutes are still missed, after four recorded attempts
(the runs of e5bf93b, 9c1d455, 400e0ec and 5dad061). What is left is the work of the rows
themselves: the isolated bits (about 4,500 CPU s over the deemph, model, lane and s15 runs), the
zcal runs (about 3,300 CPU s at 22 points with the fault's reruns), the lanes' transients (about
2,300 CPU s) and the tests' transistor runs (about 4,000 CPU s).

The clean-clone run of commit a90fbfd, which resizes tx_mux2's output PMOS (Design failures,
Retimed lines' rising and falling edges apart), took 2145 s (35.7 minutes) and 15,946 s of CPU
(user 15,766 s, system 180 s), and signed off: every row met at every point and every listed fault
caught. The set-up took 43 s, the spec phase 1722 s and the fault phase 354 s, and `make test`
(731 passed, 23 listed misses) ended 25 s after the sign-off. That is within the 45 minutes, but
most of the drop from the run of 5dad061 is the machine's and not the change's. Benches that the
resize does not touch took 30 to 40% less CPU than in that run on the same decks: the supply bench
136 to 154 CPU s a point against 215 to 252, the deemph bench 331 to 652 against 527 to 805, and
rloss 35 to 50 against 36 to 58. The lanes' transients took 506 to 595 CPU s against 720 to 819.
So on this machine the same CI takes between about 36 and 49 minutes with the load of the day, and
the margin under 45 minutes holds only on the faster days. The runs recorded here are the figures.

The clean-clone run of commit ee33832, whose serializer tests share one run a corner, took 1950 s
(32.5 minutes) and 13,796 s of CPU (user 13,651 s, system 145 s), and signed off with every row met
at every point and every listed fault caught. The set-up took 36 s and the sign-off of sst_tx
1760 s (spec 1420 s, faults 339 s). The lanes took 890, 819 and 936 CPU s at tt, slow and fast, of
which the transient took 511, 468 and 537 s and the block runs 374, 346 and 393 s, still over their
300 s. Single-thread pre-driver runs shared the machine during this run, so its wall time is, if
anything, long.

The clean-clone run of commit 74d0c6a, which rebuilds the pre-drivers as inverter tapers behind
static code selects and drops tx_seglate (Segment logic, Pre-drivers), took 2272 s (37.9 minutes)
and 17,288 s of CPU (user 17,106 s, system 182 s), and signed off with every row met at every
point and every listed fault caught. The pre-drivers add 304 devices (tx_top 3129 against 2825),
and the sign-off took 2235 s against 1760 s in the run of ee33832: spec 1655 s against 1420 s, and
faults 578 s against 339 s, because the s15 fault's model runs now give a value at every corner and
run to their end. The lanes took 1058, 993 and 1154 CPU s (transient 593, 562 and 655 s, block
runs 461, 427 and 493 s against 300 s). `make test` took 2157 s and ended before the sign-off.

The clean-clone run of commit 134cedb, the same design with its docs and the shunt's two edge checks
in one parametrised test, took 2383 s (39.7 minutes) and 18,149 s of CPU (user 17,952 s, system
197 s), and signed off the same way (spec 1749 s, faults 591 s). The lanes took 1092, 1062 and
1233 CPU s, 3 to 7% more than in the run of 74d0c6a on the same decks, which is the machine's load
of the day.

Two-core budget
---------------

CI must also land on a 2-core machine, where .ci/run has the same 120 minutes, so the whole run is
held to 12,000 CPU s. The run of 134cedb above took 18,149 CPU s on this machine, and the same kind
of clone under `taskset` on two cores took 174 minutes. Each family of decks was compared against
today's deck at tt, slow and fast, with these movements allowed: lane eye 1 mV with the same bits,
levels 0.01 dB, impedance 0.05 ohm, return loss 0.05 dB, ripple 0.1 points and energy
0.02 pJ/bit. A setting that passed at tt and moved a figure further at another corner was not taken
for that family. The comparisons were made on a loaded machine (load 15 to 25 on 8 cores), so the
CPU ratios below are from runs made side by side or at about the same time.

.. list-table::
   :header-rows: 1

   * - family
     - taken
     - largest movement against today's deck
     - CPU
     - not taken, and why
   * - lane transient (tx_top through the channel)
     - aggressor sources as B-sources with the same waveform behind the same 50 ohm, and a
       reset 1.6 ns (two ckin periods) ahead of the front run's, with the aggressor patterns
       started 4 symbols in so that each victim bit meets the same aggressor bits
     - eye +0.08, +0.31 and +0.42 mV at tt, slow and fast, the same 140 bit decisions, model and
       AMI agreement within 0.09 points
     - 0.92 to 0.94x
     - reltol=2e-3 (eye -1.58 mV at fast), chgtol=1e-13 with it (-1.15 mV), trtol=14 (no effect)
   * - front, step, delay and level runs of the model and lane benches
     - unchanged
     - 
     - 
     - any option or a shorter reset moved the front run's dcd by 0.07 to 0.25 ps, its printed
       digit, and the step's edge by 0.2 ps for almost no CPU; FRONT_UI has under 1 UI to spare
   * - isolated bits (deemph, model and lane benches, s15_data_swapped)
     - data lines from B-sources with the PWL's waveform, reltol=2e-3, a 0.4 ns start
     - every level within 0.0085 dB at seven points (tt, slow and fast at -40 and 105 C and tt at
       25 C), isolated error within 0.0033 dB on the same setting
     - 0.67 to 0.70x
     - two transients of eight settings (setting 13 moved 0.30 dB at slow and -40 C), a shorter
       tail (s15_data_swapped puts the pads 4 UI late at fast), trtol=14 (under 1%)
   * - held states (deemph's settled states, s8 states and pad impedance)
     - noopiter, holds of 9 and 5 ns in place of 12 and 7 ns, the enables and codes on the segment
       lines' 40 ps edge, s8's drive and shunt states in one deck
     - 0.0018 dB on any setting, impedance within 0.001 ohm, s8's legs within 0.016 ohm
     - 0.70 to 0.80x
     - reltol=2e-3 and trtol=14 (the settle check failed, Design failures), a 1 ns step (pd_ohm
       -0.022 ohm and 0.0034 dB for 0.82x), holds of 7 and 4 ns (0.0044 dB for 3% more)
   * - supply transient
     - noopiter, 3 tail bits in place of 6
     - ripple within 0.0007 points, the same worst bit and history, classes within 0.0001 pC
     - 0.96x at -40 C, none at 105 C
     - trtol=14 (ripple -0.107 points), a 40 ps step (+0.24 points and another worst bit)
   * - rloss
     - noopiter
     - return loss the same to 0.0001 dB at all six points
     - about 0.8x at -40 C, none at 105 C
     - itl1=400, source stepping, gminfactor 3 to 100 and optran, each slower or no faster
   * - zcal's loop and offset staircases
     - unchanged
     - 
     - 
     - reltol=2e-3 flipped a walk decision in the loop (tt sample 4) and moved or stopped the
       staircases at slow and fast (Design failures); trtol=14 and itl4=30 changed no count
   * - zcal's leg points (impedance and s8 states)
     - noopiter, s8's two states in one deck (six ngspice runs a point in place of seven)
     - codes, tracks, impedances, offsets and pins the same at all 16 points, shunt_to_drive
       within 9e-5
     - 0.84x over the 16 points
     - the s8 states in the other order (0.07 mV on the drive state)
   * - replica tables
     - unchanged (they already skip the plain Newton pass)
     - 
     - 
     - noopiter alone found another operating point at some codes (Cutting the run back)

noopiter helps every tx_driver deck at -40 C, where the plain Newton pass from zero uses all its
iterations before gmin stepping takes over; at 105 C it gives up after about three, so the gain
there is small. Where it was taken, the figures matched today's to their last printed digit.

In `make test`, tests/test_driver.py went from 1,478 to 921 CPU s on the same machine. The
line-skew run takes a 15 ps step in place of 5 ps (88 to 92 CPU s a corner against 217 to 228), the
held record of the timing tests is 3 UI shorter, every DC point of a corner and temperature is one
deck with an alter between operating points, and the truth table of the segment logic is one deck.
The line-skew figures moved by at most 0.32 ps (fast, setting 1 at 2.054 against 2.373 ps), which no
tolerance of the list covers, and every test kept its verdict. For tests/test_serializer.py (3 x
about 280 CPU s) and tests/test_clocks.py no setting held their figures: their decks are bound by the
10 ps maximum step, reltol=2e-3 gave 0.99x on the serializer run, and a 20 ps step moved the
serializer's alternation figure by 1.6 ps and the clock edges by 1.8 ps. tests/conftest.py now prints
the CPU of each test module at the end of `make test`.

Each bench prints ngspice_runs, the count of ngspice runs it made, its workers' included: 13 for
the lane, 9 for deemph (10 before), 6 for zcal (7), 3 for supply and rloss, 5 for energy (6, its
aggressor calibration dropped). sst_tx/parallel.py and .ci/run take their worker counts from the
cores the process may use, so under `taskset -c 0,1` the benches fork two workers a group and
`make test` runs on two.

The faults are unchanged. s15_data_swapped keeps the model bench's eye row, which is the shortest
bench with a model row. pd_code_reversed was run against rloss, the shortest bench near zcal, and
it moves no return loss under 10 dB (its lowest, 15.67 dB at slow and 105 C against 20.62 dB
today), so it stays on zout_pd.

The clean-clone run of commit 3806e70 (`time taskset -c 2-7 bash .ci/run` with an empty HOME, six
cores) ran beside a second clone of the same commit on the other two cores, recorded below. It took
2431 s (40.5 minutes) and 13,594 CPU s (user 13,429 s, system 165 s), against 18,149 CPU s in the run
of commit 134cedb, so the cuts took off about a quarter, and the run is still 1,594 CPU s over the
12,000 s. The set-up took 59 s and the sign-off of sst_tx 2249 s (spec 1733 s, faults 483 s), and
`make test` (756 passed, 21 listed misses, six workers at nice 19) ended 123 s after it. The verdict
was SIGNOFF OPEN for sst_tx, with 29 of its 44 spec items met and the other 15, the rows of the
3 Gb/s mode, on the pending list; all 7 faults were caught, and tx_outstage signed off (SIGNOFF
PASS). Every 2.5 Gb/s row met before is still met.

The CPU of each bench in that run, as the benches print it (their ngspice runs and those of their
workers), and its count of ngspice runs:

.. list-table::
   :header-rows: 1

   * - bench or part
     - points
     - CPU
     - ngspice runs
   * - lane
     - 3
     - 2,603 s (834, 821 and 948 s; transient 454, 456 and 546 s)
     - 40
   * - model
     - 3
     - 1,137 s
     - 37
   * - deemph
     - 6
     - 2,069 s (326 to 362 s a point)
     - 54
   * - zcal
     - 16
     - 1,439 s
     - 96
   * - supply
     - 6
     - 1,049 s
     - 18
   * - rloss
     - 6
     - 186 s
     - 18
   * - energy
     - 1
     - 337 s
     - 5
   * - faults: s15_data_swapped (model bench) and pd_code_reversed (zcal)
     - 3 and 6
     - 1,112 s and 550 s
     -
   * - make test
     -
     - 2,197 s (tests/test_driver.py 956 s, tests/test_serializer.py 839 s, tests/test_clocks.py
       143 s, tests/test_lane_deck.py 88 s, tests/test_zqsearch.py 54 s, tests/test_rtl.py 42 s,
       tests/test_txmodel.py 33 s, every other module under 10 s)
     -

The rest, about 900 CPU s, is the flow, the logic and reset benches, the four logic faults,
tx_outstage's sign-off, the set-up and the benches' own Python. The figures of the spec table that
moved, all within the tolerances: lane eyes 505.3, 418.1 and 554.8 to 505.4, 418.4 and 555.2 mVppd,
model agreement at fast 0.8 to 0.9%, AMI agreement at slow and fast 4.4 and 5.4 to 4.3 and 5.5%,
deemph_error at fast and -40 C 0.2943 to 0.2958 dB and at tt and 105 C 0.4659 to 0.4674 dB, and
the line skew at fast 2.1 to 2.4 ps. The flow's slacks are those of its own run (setup at slow
0.331 ns). The model's eyes at 1e-12, the codes, impedances, return losses, ripple and energy are
the same to the digits the README gives. One commit after this run, 65db904, only moves the DC and
truth-table decks of tests/test_driver.py into one helper; its tests were run on their own (14
passed, 1 listed miss).

The second clean clone of commit 3806e70 ran at the same time under `taskset -c 0,1` with an empty
HOME, so it had two cores of its own. It took 6947 s (115.8 minutes) and 13,679 CPU s (user
13,529 s, system 150 s), and gave the same verdicts and figures as the six-core run. The set-up
took 56 s, the sign-off of sst_tx 5951 s (spec 4962 s, faults 955 s), and `make test` ended 940 s
after it (2,069 CPU s by the module table). That is inside the 120 minutes of a CI run with about 4
minutes to spare, but over the 110 minutes aimed at, and its CPU is about the six-core run's, so
the two cores were busy for the whole run. The CPU of the whole run has to come down by about
another 1,700 s before a 2-core CI is safe.

Runs shared by what they read
-----------------------------

Most of what was left over the 12,000 CPU s was the same deck simulated twice by two benches. At
each corner the lane bench made the model bench's block runs again (codes, front, step, levels,
the four isolated-bit transients, each setting's own step and the channel sweep, about 300 to 360
CPU s a corner), the energy bench made the replica tables, front and step of the lane at tt, the
deemph, rloss and supply benches each made the replica tables of the same point, and deemph at
slow and 105 C and at fast and -40 C, where its points are the model's corners, made the model's
isolated-bit transients. In the run folders of commit 3806e70, 82 of the 268 decks of the spec
phase had the same lines, includes and named files as one before them.

Every ngspice run now goes through a run store (sst_tx/runstore.py). A run's key covers all that
ngspice reads for it: the deck's lines without comments, each project file it includes with only
the subcircuits that its lines reach by name (so the unused cells of another bench's cell list
don't part two equal runs), the kit's files by path, size and time of change, any other file that
a line names by its content (the Verilog image of zcal's d_cosim, a PWL file), the .spiceinit
with each compiled model it loads, and the ngspice binary. A run that ended without error keeps
the files it wrote in its folder under build/runstore. A later run with the same key, in the same
bench or another, takes a lock on the key, waits for the first run if it is still going, and gets
those files in its own folder, where the bench reads them as it reads its own. A run whose named
file is missing, or that writes outside its folder, is simply run. Each bench prints
ngspice_runs (runs made), ngspice_reused (runs read from the store) and ngspice_reused_cpu_s
(what those runs took where they were made), and every cpu_LABEL_s is the CPU of the runs the
bench made itself. tests/test_runstore.py holds the key to the lines that count, a missing or
open file, a run that writes outside its folder, a failed run (never kept), the switch
`SST_TX_RUN_STORE=0` and two workers asking for one run at once.

In that run the faults gained nothing from it. signoff runs each fault in a copy of the project
with build/ copied after the spec phase, but the .spiceinit that it writes for the copy names the
copy's root in ngspice's sourcepath, and that line was part of every key, so no fault run read a
run of the spec phase (pd_code_reversed made all 36 of its runs, s15_data_swapped all 38). After
that run the key takes the sourcepath's folders out and follows ngspice's search instead: a file
that a line names by a relative path is looked for beside the file naming it, in the run folder
and then in each sourcepath folder, and enters the key by its content. Keys computed on that run's
decks, with the fault decks' paths moved into a copy of the project with pd_code_reversed
applied, put 18 of pd_code_reversed's 36 runs on spec-phase runs (the offset staircases and the
leg points; the loop's Verilog image names the copy's sources, and the impedance and s8 decks hold
the patched driver). s15_data_swapped patches the driver's input stage, which the front run copies
as the serializer's load, so of its runs only the replica tables and the channel sweep can be
shared.

The clean-clone run of commit e44be72 on the 8-core machine (`time bash .ci/run` with an empty HOME,
`env -i`, nothing else running) took 1460 s (24.3 minutes) and 10,863 CPU s (user 10,724 s,
system 139 s), against 13,594 CPU s in the six-core run of commit 3806e70. The set-up took 31 s and
the sign-off of sst_tx 1429 s (spec 1028 s, faults 400 s); `make test` (765 passed, 21 listed
misses, eight workers at nice 19) took 1369 s and ended before it. The verdicts are those of the
run of 3806e70: SIGNOFF OPEN for sst_tx with every 2.5 Gb/s row met (29 of 44 spec items, the 15
rows of the 3 Gb/s mode pending), all 7 faults caught, and SIGNOFF PASS for tx_outstage. The
spec table's values.csv is the same as that run's in every row and point, to the last digit
written, so no figure moved.

.. list-table::
   :header-rows: 1

   * - bench or part
     - points
     - CPU
     - ngspice runs made, and read from the store
   * - lane
     - 3
     - 2,130 s (773, 476 and 881 s; at slow the lane and model benches ran at once and shared the
       block runs between them)
     - 31 and 9
   * - model
     - 3
     - 357 s (24, 309 and 25 s)
     - 9 and 28
   * - deemph
     - 6
     - 1,475 s (119 and 121 s at slow and 105 C and at fast and -40 C, 296 to 322 s at the others)
     - 29 and 25
   * - zcal
     - 16
     - 1,409 s
     - 96 and 0
   * - supply
     - 6
     - 920 s
     - 6 and 12
   * - rloss
     - 6
     - 165 s
     - 14 and 4
   * - energy
     - 1
     - 204 s
     - 1 and 4
   * - faults: s15_data_swapped (model bench) and pd_code_reversed (zcal)
     - 3 and 6
     - 976 s and 502 s
     - 38 and 0, 36 and 0
   * - make test
     -
     - 1,978 s (tests/test_driver.py 891 s, tests/test_serializer.py 720 s, tests/test_clocks.py
       126 s, tests/test_lane_deck.py 80 s, tests/test_zqsearch.py 52 s, tests/test_rtl.py 40 s,
       tests/test_txmodel.py 29 s, every other module under 10 s)
     -

The rest, about 750 CPU s, is the flow, the logic and reset benches, the four logic faults,
s8_data_swapped's test, tx_outstage's sign-off, the set-up and the benches' own Python.

The same commit in a second clean clone under `taskset -c 0,1` (empty HOME, `env -i`), started when
the eight-core run had ended, took 5401 s (90.0 minutes) and 10,722 CPU s (user 10,596 s, system
126 s), against 6947 s and 13,679 CPU s for commit 3806e70. For half of it the six-core run below
used the other six cores. The set-up took 32 s, the sign-off of sst_tx 4466 s (spec 3583 s, faults
882 s), and `make test` (765 passed, 21 listed misses, two workers at nice 19, 2,067 CPU s by the
module table) ended 903 s after it. The verdicts and values.csv are those of the eight-core run.
That is 30 minutes inside CI's 120 and 20 minutes inside the 110 aimed at. signoff ran two benches
at a time there, the lane first at each corner, so the model bench read all its 37 runs from the
store. The CPU of each bench, with its ngspice runs made and read from the store: lane 2,320 s (40
and 0), model 73 s (0 and 37), deemph 1,420 s (29 and 25), zcal 1,390 s (96 and 0), supply 856 s
(6 and 12), rloss 164 s (14 and 4), energy 200 s (1 and 4), s15_data_swapped 980 s (38 and 0) and
pd_code_reversed 512 s (36 and 0).

The clean clone of commit 1438ef5, which adds the energy bench's split of the pre-drivers and the
sourcepath rule above, ran on six cores (`time taskset -c 2-7 bash .ci/run`, empty HOME, `env -i`)
beside the two-core run of e44be72 below. It took 1817 s (30.3 minutes) and 10,272 CPU s (user
10,140 s, system 132 s). The set-up took 32 s, the sign-off of sst_tx 1685 s (spec 1304 s, faults
380 s), and `make test` (771 passed, 21 listed misses, six workers at nice 19) ended 100 s after it.
The verdicts are the same (SIGNOFF OPEN for sst_tx with every 2.5 Gb/s row met and 7 of 7 faults
caught, SIGNOFF PASS for tx_outstage), and values.csv is the same as in the run of e44be72 in every
row and point. pd_code_reversed now reads its offset staircases and leg points from the spec phase
(3 of 6 runs a point, 346 CPU s against 502 s), and s15_data_swapped its replica tables and channel
sweep (3 of 13 runs a corner, 885 CPU s against 976 s). The energy bench, whose deck now also
writes the currents of the pre-drivers' PMOS on vdd, took 193 CPU s, and its split is 1.456 mW for
the pre-driver data chains, 7.968 mW for the shunt-gate chains and 1.612 mW for the rest of the
driver's vdd. The benches took lane 1,683 s, model 700 s (the model and lane benches ran each
corner at once and shared its block runs between them), deemph 1,426 s, zcal 1,352 s, supply 881 s,
rloss 156 s and energy 193 s, and `make test` 1,919 s (tests/test_driver.py 844 s,
tests/test_serializer.py 713 s).

The last clean clone, of commit efe7016 (review mends: parallel.py takes spice.py's child_cpu, a
run made in a folder drops a stale reused marker, and the energy bench's domains and pre-driver
chains share one window mean, with the same printed figures), ran on all eight cores with nothing
else running. It took 1572 s (26.2 minutes) and 11,809 CPU s (user 11,655 s, system 154 s), with
the same verdicts and values.csv as the runs before; `make test` had 772 passed and 21 listed
misses. It made the same runs as the eight-core run of e44be72 (zcal 96, supply 6, deemph 29, and
the model and lane 40 between them), but every part took more CPU: zcal 1,640 s against 1,409 s,
supply 1,021 against 920 s, deemph 1,529 against 1,475 s, the model and lane 2,947 against 2,487 s,
`make test` 2,112 against 1,978 s. The faults took less (pd_code_reversed 379 s with 18 of its 36
runs read from the spec phase, s15_data_swapped 986 s with 9 of 38). So the same work ran about
10 to 16% slower on the machine that hour, and the run kept 191 CPU s of the 12,000 s. A slower
hour of a 2-core machine could go over the budget; the 2-core run of e44be72 took 90.0 minutes,
30 minutes inside CI's 120.

Supply balance by class
-----------------------

tx_balance is now three instances of 64 devices, one a bit class, where it was one of 54, so
tx_driver holds 2086 devices against 1948, and fault_ripple runs the supply bench at the six points
of its row on the patched cell. The clean clone of commit a781ebd (three mismatch samples of the
supply bench ran beside it for its first ten minutes) took 1884 s and 14,118 CPU s (user 13,937 s,
system 181 s), and its fault check failed: the fault's patch changes cells/tx_balance.sch, but the
fault copy keeps the spec phase's build/netlist, so its decks were those of the clean design and
came from the run store (14 CPU s made, 1,376 s read). The fault now runs ``make netlists`` after
its patch.

The clean clone of commit 1c71205 on all eight cores with nothing else running (``env -i``, empty
HOME) took 2461 s (41.0 minutes) and 14,098 CPU s (user 13,932 s, system 166 s). The set-up took
36 s, the sign-off of sst_tx 2425 s (spec 1232 s, faults 1192 s), and ``make test`` (780
passed, 20 listed misses) ended before it. SIGNOFF OPEN for sst_tx with every 2.5 Gb/s row met and 8
of 8 faults caught (fault_ripple 24.87 to 33.62% at the six points), SIGNOFF PASS for tx_outstage.
Against the run of efe7016, values.csv moved in the supply ripple (3.91 to 7.52% against 5.72 to
8.63%), the energy (9.79 against 9.68 pJ/bit), the routed setup slack at slow (0.271 against 0.331
ns, and 0.994 against 1.018 ns at fast, with bal_code 12 bits wide), the mismatch samples'
impedances (the samples draw the devices in netlist order, and tx_driver has more of them; 49.0 to
50.5 ohm against 48.7 to 50.5), the model's and the AMI model's agreement by up to 0.15 points,
the eyes by under 0.6 mVppd, and the corner impedances and de-emphasis figures in their last
digits.

The benches' own runs took lane 2,945 s, model 139 s (the lane made the block runs at every corner
this time), deemph 1,897 s, zcal 1,643 s, supply 1,122 s, rloss 203 s and energy 220 s, the faults
fault_ripple 1,140 s, s15_data_swapped 1,084 s and pd_code_reversed 397 s, and ``make test``
2,443 s (tests/test_driver.py 1,143 s, tests/test_serializer.py 868 s). So the run is 2,098 CPU s
over the 12,000 s budget, and a 2-core machine would need at least 118 minutes for it, at the edge
of CI's 120. fault_ripple adds about 1,140 s, and its six supply runs hold the fault phase open
for 1192 s against 394 s in the run of efe7016. The rest of the rise against efe7016 (11,809 s) is spread
over every bench: tests/test_serializer.py, which holds no tx_balance, took 868 s against 769 s,
so the machine ran about 10% slower than in that run, and side by side on the same machine the
supply bench at tt and -40 C took 175 CPU s on the new driver against 169 s on the old one
(3.5%). No 2-core run of this landing was made. Cuts that were read but not made: tests/test_serializer.py
simulates 71 ns at a 10 ps largest step (8,261 points at tt), and the supply bench at a 50 ps
largest step in place of 25 ps saved 5% and moved the ripple at tt and -40 C from 7.42 to 7.73%.

The last clean clone, of commit 163b731 (review mends: the balance-table generator's code search
reads its own ripple function on the whole code grid, and the energy bench takes its pre-driver
cells from one list; neither changes a deck), ran on all eight cores with nothing else running. It
took 2420 s (40.3 minutes) and 13,776 CPU s (user 13,616 s, system 160 s), with the set-up 34 s,
the sign-off of sst_tx 2386 s (spec 1173 s, faults 1212 s) and ``make test`` (780 passed, 20 listed
misses, 2,537 CPU s) ending before it. Its last lines are SIGNOFF OPEN for sst_tx (29 of 44 spec
items, the 15 open ones the 3 Gb/s rows; faults 8 of 8, fault_ripple 24.87 to 33.62%) and SIGNOFF
PASS for tx_outstage, and its values.csv is that of 1c71205 in every row and point. It is 1,776 CPU s
over the 12,000 s budget, so a 2-core machine would need at least 115 minutes for it.

No run store
------------

The run store is gone, so every bench and every test makes each run it reads (Design review, row
52). The clean clone of commit 3c0a861 (``time env HOME=<empty> CI=true bash .ci/run`` on all eight
cores) took 3672 s (61.2 minutes) and 26,028 CPU s (user 25,788 s, system 240 s), which misses the
45 minutes aimed at and the 12,000 CPU s budget by far. For its first 41 minutes nothing else ran
on the machine; for the last 13 minutes of the spec phase a check of the next commit's energy bench
(four ngspice runs) ran beside it. The set-up took 60 s and the sign-off of sst_tx 3612 s (spec
2952 s, faults 658 s), and ``make test`` (779 passed, 19 listed misses, eight workers at nice 19)
ended just before it, at 3319 s. SIGNOFF OPEN for sst_tx with every 2.5 Gb/s row met (30 of 45 spec
items, supply_ripple_mismatch met at 5.86 to 6.92%), 8 of 8 faults caught, and SIGNOFF PASS for
tx_outstage.

.. list-table::
   :header-rows: 1

   * - bench or part
     - points
     - CPU
     - ngspice runs made
   * - lane
     - 3
     - 4,522 s (1489, 1431 and 1602 s; the transients 828, 788 and 892 s, the block runs and model
       661, 643 and 710 s)
     - 40
   * - model
     - 3
     - 2,004 s (664, 638 and 703 s)
     - 37
   * - deemph
     - 6
     - 3,722 s (583 to 669 s a point)
     - 54
   * - zcal
     - 16
     - 3,115 s
     - 96
   * - supply
     - 9 (six corner points, three mismatch samples)
     - 2,869 s (296 to 345 s a point)
     - 27
   * - rloss
     - 6
     - 437 s
     - 18
   * - energy
     - 1
     - 981 s (one transient of 128 bits, with its codes and timing runs)
     - 5
   * - faults: s15_data_swapped (model bench), pd_code_reversed (zcal), fault_ripple (test)
     - 3, 6 and 1
     - 1,673 s, 476 s and 135 s
     -
   * - make test
     -
     - 3,867 s by the module table (tests/test_driver.py 1,663 s, tests/test_serializer.py 1,301 s,
       tests/test_clocks.py 229 s, tests/test_lane_deck.py 174 s, tests/test_bleed.py 128 s)
     -

The same decks took more CPU than in the run of commit 163b731 (the lane's transient 828 against
about 540 s at tt, tests/test_driver.py 1,663 against 1,143 s), although tx_top holds 3,025 PSP
instances against 3,227, so the machine gave each process less that hour. The balance-table
generator showed the same earlier in the day: its 28 supply runs took 12,153 CPU s with about nine
runs on the eight cores and its 21 runs 6,611 s with fewer beside them, against about 5,000 s for
28 runs on an idle machine. The shape of the run is what sets the wall time, though. signoff takes
the points in the order of the locked rows, so the energy bench started about 37 minutes in, and
its one transient of 128 bits (about 1,000 CPU s) ran on after every other spec point had ended.
The commit after this run splits it into four runs of two clk_word periods side by side, each with
the pattern advanced by the bits of the runs before it, so the windows tile the same 128 bits:
``signoff sim signoff/sst_tx.toml energy --corner tt`` gave 8.878 pJ/bit against 8.879 pJ/bit in
one run, in 1,557 CPU s and 8 runs against 981 s and 5 runs, so it trades about 580 CPU s for a
shorter tail. No whole run of that commit was made here. fault_ripple now fails
tests/test_bleed.py at tt in 135 CPU s, in place of six supply runs one after another (1,140 CPU s
and 19 minutes of the run of e721c02). No 2-core run of this landing was made; at 26,028 CPU s it
could not finish within CI's 120 minutes on two cores.


Where the CPU goes
------------------

The landing's own CI run of commit e0569f6, with the energy bench in four runs side by side, passed
in 3496 s (58.3 minutes). To see what sets the CPU time, one point each of three block benches was
timed run by run on an otherwise quiet machine, three benches at once, with a wrapper outside the
project logging each ngspice run's user time:

.. list-table::
   :header-rows: 1

   * - bench and point
     - runs and their CPU
     - total
   * - zcal, tt at -40 C
     - loop 80.6 s, offset staircases 20.7 and 24.2 s, legs 3.8 s, pad impedance 19.3 s, s8 states
       24.2 s
     - 173 s
   * - deemph, tt at 25 C
     - replica tables 23.6 s, pad impedance 20.4 s, s8 states 24.5 s, four isolated-bit transients
       76 to 87 s each, settled states 167 s
     - 560 s
   * - supply, tt at -40 C
     - replica tables 26.5 s, PRBS7 transient 228 s
     - 255 s

One isolated-bit transient (tt at 25 C, settings 1 to 4, 15.6 ns) took 65.9 s on a lightly loaded machine, of which
ngspice's own accounting gives 58.8 s to loading the devices, 3.8 s to factoring and 0.7 s to
solving its 7,189 equations, over 3,968 Newton iterations (574 of them in the operating point) and
815 time points, which its 20 ps maximum step sets. The same deck took 84 s a copy with eight
copies at once, 81 s with eight more at nice 19 beside them, and 94 s in the CI run of commit
3c0a861. So the work is the evaluation of tx_driver's PSP instances (about 1,960; tx_top holds
3,025), and a machine with every core busy gives each run about 30% less than an idle one, whatever
the priority of the rest.

Options tried on that deck, none kept: vntol=1e-5 with abstol=1e-10 took 10% more iterations,
bypass=1 changed nothing (the kit's PSP model is compiled OSDI), gminfactor=100 and source stepping
(gminsteps=0) found no operating point at tt, and gminfactor=3 saved 2%. On the deemph bench's
settled-state run (239 ns, 2,204 time points at its 200 ps maximum step, 143 CPU s), a 2 ns
maximum step took 119 CPU s with the pads within 0.17 mV, about 150 CPU s over the six points, and
was not taken. What would cut the CPU time is fewer device evaluations, that is fewer devices in
tx_driver and tx_top or fewer bits and points, and the points are the locked specification's.

The flow bench was the one part whose wall time could be cut without cutting work. It starts last,
when most cores are free, and its detailed routing ran on two threads (556 s of wall time in the run
of commit 3c0a861). On a shared machine the flow took 310 s and 718 CPU s on four threads and 398 s
and 1,196 CPU s on eight, with the same slacks and violation count as on two, so it now runs on
four.

The clean clone of commit 5141962 (``time env HOME=<empty> CI=true bash .ci/run`` on all eight
cores, nothing else on the machine) took 4288 s (71.5 minutes) and 32,310 CPU s. The set-up took
75 s, the spec phase 2936 s and the fault phase 842 s, and ``make test`` (891 passed, 19 listed
misses) ended 434 s after the sign-off, on the last three transistor runs of its longest modules.
Every 2.5 Gb/s row was met with the same figures as in the run of commit 3c0a861 but for the flow's
(setup slack 0.296 and 1.006 ns, hold slack 0.236 and 0.071 ns at slow and fast), and all eleven
faults were caught.

.. list-table::
   :header-rows: 1

   * - bench or part
     - points
     - CPU
     - ngspice runs made
   * - lane
     - 3
     - 5,156 s (1677, 1667 and 1812 s at tt, slow and fast; the transients 939, 928 and 1003 s)
     - 40
   * - model
     - 3
     - 2,289 s (759, 724 and 806 s)
     - 37
   * - deemph
     - 6
     - 4,422 s (638 to 803 s a point)
     - 54
   * - zcal
     - 16
     - 3,805 s (211 to 267 s a point)
     - 96
   * - supply
     - 9
     - 3,011 s (319 to 367 s a point)
     - 27
   * - rloss
     - 6
     - 551 s
     - 18
   * - energy
     - 1
     - 1,628 s (four runs of 32 bits side by side, with the codes and timing runs)
     - 8
   * - faults: s15_data_swapped (model bench), pd_code_reversed (zcal)
     - 3 and 6
     - about 1,920 s and 1,185 s
     -
   * - make test
     -
     - 4,981 s by the module table (tests/test_driver.py 1,943 s, tests/test_serializer.py 1,457 s,
       tests/test_zqsearch.py 578 s, tests/test_rtl.py 249 s, tests/test_clocks.py 241 s)
     -

Decks that did not change took 5 to 26% more CPU than in the run of commit 3c0a861 (rloss 551
against 437 s, the deemph points 638 to 803 against 583 to 669 s), so this hour the machine gave
each process less again. The design added work too. The zcal loop makes the shunt step's two
zq_pd decisions on transistors (3.93 against 3.73 us of loop), the logic bench runs the new cases
(163 against about 56 CPU s) and each of the seven logic faults reruns it, and the zqcal searches
of tests/test_zqsearch.py grew from 86 to 578 CPU s with the cases of the split bounds and the
open copy. The energy bench's four runs took 605 s of wall time and ran on with the flow (497 s
on four threads) and the last supply samples after the lanes had ended at about 2320 s, so the
tail of the spec phase was about 10 minutes, as before. The 45 minutes and the 12,000 CPU s are
missed again, and no further cut was found that keeps every figure: what is left is the device
evaluations themselves (Where the CPU goes).

After that run, the logic bench's replica model stopped listing its table arrays in the sensitivity
of its comparator block (Design failures, Replica model slow on its own table). One zqcal search in
Icarus then takes 0.1 s against 6.7 s, which takes about 570 CPU s off tests/test_zqsearch.py,
about 65 s off the logic bench and each of its seven faults, and about 6.6 s off the codes of every
bench point that calibrates on a replica table. No whole run of that commit was made here; the
logic bench, tests/test_zqsearch.py, tests/test_replica_model.py, tests/test_rtl.py and
tests/test_zcal.py were run on it.

The clean clone of commit a2d8fec (``.ci/run`` under ``env -i`` with PATH, PDK_ROOT, FLOW_HOME,
PYTHON_EXE, TERM and an empty HOME, on all eight
cores, nothing else on the machine) took 2355 s (39.3 minutes) and 17,743 CPU s. The set-up took
36 s, the sst_tx sign-off 2102 s (spec 1610 s, faults 491 s), and ``make test`` (901 passed, 18
listed misses, 2,490 CPU s by its module table) ended 217 s after it. Every 2.5 Gb/s row was met,
the six new zcal rows among them, and all eleven faults were caught.

.. list-table::
   :header-rows: 1

   * - bench or part
     - points
     - CPU
     - ngspice runs made
   * - lane
     - 3
     - 2,804 s (915, 886 and 1003 s at tt, slow and fast; the transients 527, 512 and 589 s)
     - 40
   * - model
     - 3
     - 1,165 s (385, 371 and 410 s)
     - 37
   * - deemph
     - 6
     - 2,367 s (369 to 421 s a point)
     - 54
   * - zcal
     - 22
     - 2,336 s (662 s of it at the six points with vdd and vddtx apart)
     - 133
   * - supply
     - 9
     - 1,855 s, into the channel
     - 27
   * - rloss
     - 6
     - 229 s
     - 18
   * - energy
     - 1
     - 998 s
     - 8
   * - make test
     -
     - 2,490 s by the module table (tests/test_driver.py 1,165 s, tests/test_serializer.py 830 s)
     -

The same lane decks took 45% less CPU than in the run of commit 5141962 (915 to 1003 against 1677
to 1812 s), and tests/test_driver.py 1,165 against 1,943 s, while their devices hardly changed, so
this machine ran faster this time; the figures of the two runs are not a measure of the design's
own change in CPU. The design added the zcal bench's six points with the supplies apart (662 CPU s)
and the channel in the supply bench's decks. The 45 minutes were met in this run. The 12,000 CPU s
that a 2-core machine would need to finish within 120 minutes were not, and no 2-core run was made.

The clean clone of commit df139d8 (``rm -rf ../ci-clone && git clone -q . ../ci-clone``, then
``HOME=$(mktemp -d) bash .ci/run`` in it, ../shared beside it) took 2429 s (40.5 minutes) and
18,039 CPU s on all eight cores with nothing else on the machine. The set-up took 42 s, the sst_tx
sign-off 2177 s (spec 1643 s, faults 533 s), and ``make test`` (901 passed, 18 listed misses, 2,580
CPU s by its module table) ended 210 s after it. Against the run of a2d8fec only the supply rows
and the flow's slacks moved, as the new balance table makes them. Each bench made every run it
read; no run store exists in the tree.

.. list-table::
   :header-rows: 1

   * - bench or part
     - points
     - CPU
     - ngspice runs made
   * - lane
     - 3
     - 2,776 s (925, 865 and 986 s at tt, slow and fast; the transients 529, 484 and 566 s)
     - 40
   * - model
     - 3
     - 1,193 s (394, 380 and 419 s)
     - 37
   * - deemph
     - 6
     - 2,253 s (351 to 397 s a point)
     - 54
   * - zcal
     - 22
     - 2,373 s (695 s of it at the six points with vdd and vddtx apart)
     - 134
   * - supply
     - 9
     - 1,896 s, into the channel
     - 27
   * - rloss
     - 6
     - 200 s
     - 18
   * - energy
     - 1
     - 1,063 s
     - 8
   * - make test
     -
     - 2,580 s by the module table (tests/test_driver.py 1,195 s, tests/test_serializer.py 860 s)
     -

The clean clone of commit 4d9bccd (``rm -rf ../ci-clone && git clone -q . ../ci-clone``, then
``HOME=$(mktemp -d) bash .ci/run`` in it, ../shared beside it) took 1938 s (32.3 minutes) and
14,586 CPU s on all eight cores with nothing else on the machine. The set-up took 32 s, the sst_tx
sign-off 1739 s (spec 1364 s, faults 374 s), and ``make test`` (911 passed, 18 listed misses,
1,997 CPU s by its module table) ended 167 s after it. Every value of the sign-off's spec table
equals the README's results table, which holds the run of df139d8, because no circuit or bench
changed. The new comparison of the IBIS file
(tests/test_ibis.py, three V-t runs) took 85 CPU s of the module table.

.. list-table::
   :header-rows: 1

   * - bench or part
     - points
     - CPU
     - ngspice runs made
   * - lane
     - 3
     - 2,316 s (764, 739 and 813 s at tt, slow and fast; the transients 434, 421 and 463 s)
     - 40
   * - model
     - 3
     - 991 s (328, 317 and 347 s)
     - 37
   * - deemph
     - 6
     - 1,986 s (306 to 359 s a point)
     - 54
   * - zcal
     - 22
     - 1,999 s (568 s of it at the six points with vdd and vddtx apart)
     - 133
   * - supply
     - 9
     - 1,487 s, into the channel
     - 27
   * - rloss
     - 6
     - 184 s
     - 18
   * - energy
     - 1
     - 860 s
     - 8
   * - make test
     -
     - 1,997 s by the module table (tests/test_driver.py 874 s, tests/test_serializer.py 634 s)
     -

The same decks took 8 to 22% less CPU than in the run of df139d8 (the lanes 15 to 18% less, 739 to
813 against 865 to 986 s), so this machine ran faster again, and the drop is not a change of the
design. The
12,000 CPU s that a 2-core machine would need to finish within 120 minutes were missed by 2,586 s,
and no 2-core run was made.

The clean clone of commit 76fa7d7, whose only change after 4d9bccd is that the IBIS check reads the
file once, took 2252 s (37.5 minutes) and 16,973 CPU s on all eight cores with nothing else on the
machine. The set-up took 47 s, the sst_tx sign-off 2031 s (spec 1665 s, faults 366 s), and ``make
test`` (911 passed, 18 listed misses, 2,004 CPU s by its module table, tests/test_ibis.py 79 s)
ended 174 s after it. Every value of the spec table was that of the run of 4d9bccd except
supply_ripple at tt and 105 C (4.3895 against 4.3896%). The benches took 2 to 42% more CPU than in
that run (lane 3,027 s for 982, 976 and 1070 s at tt, slow and fast, with transients of 529, 526
and 575 s; model 1,381 s; deemph 2,318 s; zcal 2,591 s, 591 s of it with the supplies apart;
supply 1,709 s; rloss 261 s; energy 875 s), with the same ngspice runs (zcal 134), so the machine
ran slower than in the run before. The 12,000 CPU s of a 2-core machine were missed by 4,973 s.
