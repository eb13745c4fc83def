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
crossing. The NOR and NAND gates therefore have wide stacks for their load: 3.45 um PMOS in rise and
fall, 1.5 um NMOS in rise_b and fall_b, and 4 um PMOS and 2 um NMOS in trans and trans_b. The rise
and fall lines were first given 7 um and 3 um stacks against the heavier segment cells of that
time. With 3.2 um and 1.4 um stacks on those loads, s8 and the split segments turned on up to 87 ps
after the crossing and off up to 136 ps ahead of it, and the vddtx current dipped ahead of the
crossing, in the window of the bit before.

Every line is sized to what it drives. A shared line carries 10 fF of wire, one side of every
transmission gate that can select it (up to fifteen, on or off) and the mux node behind each gate
that is on. The data line, for example, comes to about 34 fF, so its inverter is 2.9/1.45 um, and
the rails behind the line gates carry 16 to 20 um of gate each. In the driver_power deck at tt
(24 bits of PRBS7, with the lines probed) data crosses 231 to 241 ps after dm and every other line
238 to 274 ps after it. The same deck gave 226 to 239 ps and 240 to 268 ps before the lines and
segment cells were resized.

Segment cells
-------------

tx_segctl serves s8, s4, s2a, s2b and s1. Its enables (drive, shunt, up, down) are gated by drv_en
and decoded statically into one select per mux input. Each of the six requests (pu, pub, pd, pdb,
sh, shb) is a row of transmission gates on a common node, of which exactly one is on: one for each
shared line the modes can use, and one that passes a static level when the segment does not drive.
Two inverters follow, a small one that keeps the shared lines light and one sized for the
pre-driver input and its route.

In the sh and shb rows the small gate is a NAND (sh) or NOR (shb) of the mux node and a copy of it
delayed by two minimum inverters, instead of an inverter. Only the turn-on edge waits for the
delayed copy, so the shunt turns on after its leg's pull-up and pull-down are off, and the
turn-off edge passes at once. Both edges are full swing, so the shunt pulse is shorter than the
non-transition run by the delay of the two inverters and keeps its edges. At tt that delay is about
90 ps in the sh row and 120 ps in the shb row, most of it the slow edge of the mux node at the
first inverter (tests/test_driver.py SHORT_RUNS deck with the nodes probed). Before, the first inverters of these rows were skewed (0.15 um NMOS against 1.2 um
PMOS in sh, 0.3 um PMOS against 1.2 um NMOS in shb) and made the turn-on a slow ramp, which a
one-bit run cut off before it reached the rail (Design failures, Shunt of a one-bit run half on).
The delay sits in tx_segctl rather than in the shunt chains of the pre-drivers, because each
segment cell feeds the pre-drivers of both pads, so one delay per row serves two chains, and its
gates drive a 5.1 um inverter instead of the wider chain inputs.

The gates are sized from the pre-driver back. tx_predrv_trim (s15) runs the first two stages of each
input chain at fanout 5, so its inputs are 2.6 um (up) and 4.9 um (dnb), a quarter less than at
fanout 4. The s8 pre-driver has 1.6 um (up), 2.9 um (dnb) and 5.45 um (sh and shb), and the s4
pre-driver 0.97, 1.63 and 2.8 um (Pre-drivers below). This adds 7 to 22 ps to the pre-driver delay at tt, which was 145 to
213 ps before (driver_power deck with the nodes probed). The output inverters of tx_segctl then work
at about fanout 4 into the pin and its route: 1.9 um for pu and pd, 2.6 um for pub and pdb and
5.1 um for sh and shb. tx_segctl also serves s2a, s2b and s1, so the same inverters drive the
smaller s8 and s4 pins at fanout 2.5 to 3.5. The first inverters are 0.6 and 0.9 um. The transmission gates are
0.15/0.3 um, except in the sh and shb rows, which stay 0.3/0.6 um (Design failures, Shunt of a
one-bit run lost with narrower shunt gates).

s15 only drives and has its own cell, tx_segdrv, with the same gates on its four rows. Its
inverters drive only tx_seglate and are 0.45 and 0.9 um. s15 and s1 then go through tx_seglate, one
more inverter taken from the other phase, so half the conductance turns on one stage late and sets
the pad edge. Its inverters were narrowed with the tx_predrv_trim inputs to stay at fanout 6, since
at their old widths the stagger shrank and the pad edge at fast fell from 47.7 to 44.4 ps.

Pre-drivers
-----------

Each trimmed segment has a pre-driver sized for its own fingers. The fingers of s8 are about half
as wide as those of s15 and those of s4 about a quarter (legs of 107, 200 and 400 ohm), so
tx_predrv_trim8 and tx_predrv_trim4 scale every stage of tx_predrv_trim to their loads. The last
NAND or NOR of each finger takes one unit per 10 fF of gate and 4 fF route, and the stages ahead
of it keep the fanout of the s15 chain. For example, the bit 5 pull-up NAND has 9.6 um NMOS in s15
(44 fF gate), 5.4 um in s8 (23 fF) and 2.7 um in s4 (9.4 fF). s15 has no shunt gate in tx_outstage,
so tx_predrv_trim has no shunt chain and no sh or shb input, and tx_seglate's s15 sh and shb
outputs are left without a route. That chain never switched, because the s15 shunt request is
static, so its removal saves devices and leakage only. The s8 shunt chain drives the 400 fF s8 shunt gate as before,
and the s4 chain is scaled to its 200 fF gate.

The smaller cells are a little slower, because the route and the fixed junction edges of the
narrow devices do not scale with the width. In the driver_power deck at tt (24 bits of PRBS7, with
the nodes probed) the s8 pre-driver delay from request to base finger rose from 164 to 210 ps to
176 to 217 ps, and the s4 one from 161 to 206 ps to 183 to 225 ps, against 191 to 235 ps for s15.
The lighter s8 and s4 requests arrive earlier, so the pad edge moves by under 1 ps. The s4 shunt
gate now turns on 1 to 12 ps ahead of the s8 one (4 to 7 ps before). That deck has few one-bit
runs, so the shunt gates on one-bit runs are counted by their own test (Results).

Results
-------

All figures come from the schematic at tt unless they say otherwise.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - run
   * - segment logic power, setting 16
     - 1.130 mW (1.072 mW with the skewed shunt rows, 1.116 mW with one pre-driver for s15, s8 and
       s4, 1.449 mW before the sizing for power)
     - make driver-power, tt, 127 bits of PRBS7 after 8
   * - pre-driver data chains, shunt-gate chains, output stage
     - 2.191 mW, 4.506 mW, 7.275 mW (2.275, 3.549 and 7.266 mW with the skewed shunt rows, 3.023,
       4.174 and 7.293 mW with one pre-driver, 3.113, 4.255 and 7.414 mW before the sizing)
     - same run
   * - devices of tx_driver and tx_top
     - 1616 and 2117 (1556 and 2057 with the skewed shunt rows)
     - counted from the netlists by the same bench
   * - s8 overlap of pull-up, pull-down and shunt
     - 0 ps at tt, slow and fast
     - tests/test_driver.py, setting 16
   * - shunt gates of s8 and s4 at full swing on a non-transition run, setting 16
     - 6 of 7 at tt, 2 of 7 at slow, 7 of 7 at fast, on sn and sp of both pads (sn 2 and sp 6 of 7
       at tt with the skewed shunt rows)
     - tests/test_driver.py::test_shunt_gate_on_every_run, SHORT_RUNS, 22 bits
   * - supply ripple at setting 16, -40 C
     - 14.9% at tt (15.6% with the skewed shunt rows, 15.7% with one pre-driver for s15, s8 and
       s4, 15.3% before the sizing for power)
     - benches/supply.py, 127 bits of PRBS7 (signoff sim supply, tt)
   * - pad edge, 20 to 80%
     - 64.9 to 65.5 ps at tt, 95.2 to 95.5 ps at slow, 45.5 to 46.6 ps at fast
     - tests/test_driver.py, setting 0, 18 bits

The shunt rows with their delayed copies take 0.058 mW more than the skewed rows, and the
shunt-gate chains 0.957 mW more, because the chains now switch on the one-bit runs that the skewed
rows lost. The power is still over the 0.5 mW allocation. Most of it goes into the loads the logic must
drive, which are the pre-driver inputs and their routes, the shared lines and the rails behind them.
The wire-load estimates alone take 0.29 mW at setting 16. The pre-driver inputs took about 0.16 mW
with one pre-driver for s15, s8 and s4, and the smaller s8 and s4 inputs saved 0.044 mW of it
(Design failures, Segment logic power over its allocation).
