Long runs
=========

A few transistor runs take several CPU minutes each, too long for `make test`. They run as make
targets, and their figures are recorded here. Where a test in the suite holds the same figure to
a bound, it runs the shortest deck that decides that bound, and the table gives both figures.

Segment logic power
-------------------

`make driver-power` runs benches/driver_power.py at tt on the schematic. SST_TX_DRAWN is not set,
so tx_outstage is simulated from its schematic as well. tx_driver holds setting 16 on the fixed
codes and takes PRBS7 through the kit inverters on the eight segment lines, with 200 fF and 50 ohm on each pad.
The first 8 bits are a warm-up, and the power is averaged over the bits after them. The bench
splits it by supply, and it takes the shunt-gate chains from the PMOS currents of their stages on
vdd.

.. list-table::
   :header-rows: 1

   * - figure
     - make driver-power, 127 bits
     - test deck, 40 bits
   * - segment logic
     - 1.138 mW
     - 1.129 mW
   * - pre-driver data chains
     - 2.463 mW
     - 2.460 mW
   * - shunt-gate chains
     - 4.599 mW
     - 4.554 mW
   * - output stage
     - 9.557 mW
     - 9.562 mW
   * - bench CPU time
     - 390 s
     - 148 s

The test deck is the one that tests/test_driver.py::test_segment_logic_power_tt runs, the same
bench with `--bits 40` (`benches/driver_power.py --corner tt --bits 40`). Both CPU times were taken
on a machine that ran other simulations beside them. The segment logic misses its 0.5 mW allocation
in both runs, so the test stays a listed miss (Design failures, Segment logic power over its
allocation).

The 40 bits after the warm-up hold 20 transitions, the transition density of the whole period (64
of 127), and the segment logic reads 0.8% under the whole period there. Shorter windows read further
off, because the start of the sequence holds fewer transitions. Averaged over windows of the 127-bit
run's waveform, the first 16 bits give 0.983 mW and the first 32 bits 1.066 mW.
