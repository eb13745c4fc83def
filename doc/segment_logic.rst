Segment logic
=============

The segment logic turns dm and dp into the gate requests of the twelve pre-drivers. The mode of each
segment is static, so the RTL decodes it into 21 enables and the full-rate path holds no decoder. We
form the data functions of dm and dp once, in tx_segdata, and run them as shared lines along the six
segment cells. Each segment cell picks the lines its enables select with static transmission gates
and buffers them to its pre-drivers.

Shared lines
------------

tx_segdata splits dm and dp into aligned true and complement rails and drives eight lines, each
with its complement gate so that both phases leave one gate after the rails.

.. list-table::
   :header-rows: 1

   * - line
     - function
     - used for
   * - data, data_b
     - dm
     - a segment that drives on every bit
   * - rise, rise_b
     - dm and not dp (transition to 1)
     - pull-up of shunt and split-down segments, pull-down of split-down ones
   * - fall, fall_b
     - dp and not dm (transition to 0)
     - pull-down of shunt and split-up segments, pull-up of split-up ones
   * - trans, trans_b
     - dm xor dp
     - the shunt request

For example, a split-up segment at setting 16 (s2a) pulls up on every bit except a transition to 0,
so its pull-up request is fall_b and its pull-down request is fall.

The lines must cross with data on both edges, or the segments on them switch away from the pad
crossing. The NOR and NAND gates therefore have wide stacks: 7 um PMOS in rise and fall, 3 um NMOS
in rise_b and fall_b, and 4 um PMOS and 2 um NMOS in trans and trans_b. At tt and -40 C every line
crosses 239 to 259 ps after dm and data 222 to 235 ps after it. With 3.2 um and 1.4 um stacks, s8
and the split segments turned on up to 87 ps after the crossing and off up to 136 ps ahead of it,
and the vddtx current dipped ahead of the crossing, in the window of the bit before.

Segment cells
-------------

tx_segctl serves s8, s4, s2a, s2b and s1. Its enables (drive, shunt, up, down) are gated by drv_en
and decoded statically into one select per mux input. Each of the six requests (pu, pub, pd, pdb,
sh, shb) is a row of transmission gates on a common node, of which exactly one is on: one for each
shared line the modes can use, and one that passes a static level when the segment does not drive.
Two inverters follow, a small one that keeps the shared lines light and one sized for the
pre-driver input and its route. The shunt rows delay their turn-on edge in the first inverter, so
the shunt gate of a segment turns on only after its pull-up and pull-down are off.

s15 only drives and has its own cell, tx_segdrv, with the same gates and inverters on its four
rows. s15 and s1 then go through tx_seglate, one more inverter taken from the other phase, so half
the conductance turns on one stage late and sets the pad edge.

Results
-------

All figures come from the schematic at tt unless they say otherwise.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - run
   * - segment logic power, setting 16
     - 1.34 mW
     - benches/driver_power.py, 127 bits of PRBS7
   * - pre-driver data chains, shunt-gate chains
     - 3.31 mW, 2.66 mW
     - same run
   * - devices of tx_driver and tx_top
     - 1580 and 2081
     - counted from the netlists by the same bench
   * - s8 overlap of pull-up, pull-down and shunt
     - 0 ps at tt and slow, 2.8 ps at fast
     - tests/test_driver.py, setting 16
   * - supply ripple at setting 16, -40 C
     - 9.72% at tt, 14.07% at slow
     - benches/supply.py, 127 bits of PRBS7
   * - pad edge, 20 to 80%
     - 66.0 to 66.7 ps at tt, 96.9 to 97.4 ps at slow, 47.7 to 47.9 ps at fast
     - tests/test_driver.py, setting 0, 18 bits

The power is over the 0.5 mW allocation. Most of it goes into the loads the logic must drive: the
pre-driver inputs and their routes, the shared lines and the rails behind them. The wire-load
estimates alone take 0.29 mW at setting 16 (Design failures, Segment logic power over its
allocation).
