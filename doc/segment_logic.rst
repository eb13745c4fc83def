Segment logic
=============

The segment logic turns the serialised bits into the gate requests of the twelve pre-drivers. The
mode of each segment is static, so the RTL decodes it into 21 enables and the full-rate path holds no
decoder. The line functions (data, rise, fall and trans, each with its complement) are formed at half
rate in tx_ser8 and each is retimed by its own final tx_mux2 on ck, so every line leaves the same ck
edge through the same cell. Each segment cell takes every line through one inverter of its own and
picks the lines its enables select with static transmission gates.

Retimed lines
-------------

The 4:2 stage of tx_ser8 gives the even and odd half-rate streams e and o, which change on both edges
of ck2 and hold for 2 UI. The line functions of an even bit need the odd bit before it, and those of
an odd bit the even bit before it. Two more tx_mux2 on ck2 give the odd stream and the even stream
one slot (2 UI) late, prev_odd and prev_even, on the same ck2 edges as e and o. They are built as the
old post-cursor mux was: while ck2 is high the a latch holds the q or s bit of the ck2 period before,
and while ck2 is low the retimed b latch holds the p or r bit of this period. A flop on one edge of
ck2 would hold one bit for two slots, so at every eighth bit a transition would decode as a
non-transition.

tx_linedec forms the functions of both slots from the four streams:

.. list-table::
   :header-rows: 1

   * - line
     - even slot (bit e, previous bit prev_odd)
     - odd slot (bit o, previous bit e)
     - used for
   * - data, data_b
     - e
     - o
     - a segment that drives on every bit
   * - rise, rise_b
     - e and not prev_odd
     - o and not e
     - pull-up of shunt and split-down segments, pull-down of split-down ones
   * - fall, fall_b
     - prev_odd and not e
     - e and not o
     - pull-down of shunt and split-up segments, pull-up of split-up ones
   * - trans, trans_b
     - e xor prev_odd
     - o xor e
     - the shunt request

For example, a split-up segment at setting 16 (s2a) pulls up on every bit except a transition to 0,
so its pull-up request is fall_b and its pull-down request is fall.

The 4:2 and previous-slot stages deliver the streams 200 ps (fast) to 410 ps (slow) after ck rises,
because ck2 itself comes 100 to 190 ps after ck through tx_div2. A line multiplexer samples its
inputs on the next rising edge of ck, so the decode would have only about 300 ps at slow, and its
deepest paths took 450 to 550 ps there. Four more tx_mux2 on ck, each with one stream on both inputs,
are therefore flops on the rising edge of ck, and the decode starts from their outputs 110 to 130 ps
after ck rises at slow. They invert, so the decode works on the complement of every bit. The
transition functions don't change when both bits are complemented and rise and fall trade places, so
tx_linedec's rise outputs feed the fall multiplexers and its data inverters the data_b multiplexer.
The flops add one slot (2 UI) of latency. tx_linedec buffers each stream with two inverters, the
first giving the complement and the second the true copy, and every gate takes its inputs from the
buffers, so a tx_mux2 output drives one inverter and its route. In the serializer bench every line
and class line matches the bits sent on all 152 UIs of three words and a PRBS7 period at tt, slow
and fast, and the latest line-multiplexer input settles 0.238 UI ahead of its select at slow (a
listed miss against 0.5 UI) and 0.724 UI at tt (tests/test_serializer.py with its output shown,
schematic, one run a corner, with three class lines). With the one class line the tt run reads
0.738 UI (xmux_trans_steady) and every line matches on all UIs (same test at tt, commit acdded3);
slow and fast were not run again. When the three words had a 20 ns run of their own and the PRBS7 words
another, and tx_mux2's output PMOS was 1.6 um, the slow figure was 0.259 UI.

Each tx_mux2 inverts, so the decode hands every multiplexer the complement of its line's function,
and a complement line comes from a multiplexer of its own fed with the other function, never from an
inverter after one. The eight lines and the class line then change on the same ck edge through the
same latch, transmission gate and output inverter. The decode has the whole 2 UI slot to settle,
which leaves room for the later 3 Gb/s mode.

The class line trans_steady is high on a transition after a non-transition bit, so it needs the bit,
the one before it and the one before that (prev_even for an even bit, prev_odd for an odd one). It
has its own multiplexer and runs to the output stage with its route to tx_balance's trans_steady
set, whose line inverter is the same 1.0/0.8 um inverter as a segment cell's. It is one AOI33 gate
on the buffered streams, so it is no deeper than the segment lines. The other leg set of tx_balance
serves every non-transition bit and takes trans_b. Its line inverter stands in for the load
inverter that tx_segdrv carries on every line s15 does not use, so trans_b keeps six line inverters.
With both, trans_b came 6.1 ps after the other lines at tt (line skew at settings 1, 8 and 16), and
s8's shunt turned off 20.7 ps after its leg turned on. With tx_segdrv's inverter on trans_b removed,
the eight lines fall within 1.8 to 2.2 ps of each other at tt and the latest shunt turn-off is
12.4 ps (tests/test_driver.py, test_line_skew and test_shunt_edges at tt, schematic).
Two more class lines (steady_trans and steady_steady, a non-transition bit after a transition and
after a non-transition bit) had their own AOI33s and multiplexers until their two leg sets were
merged into one on trans_b (Supply balance).

Every segment cell takes each of the eight lines through one 1.0/0.8 um inverter of its own, so a
line carries six identical inverters and 15 fF of route at every setting. Before, the data line
carried ten selected rows at setting 1 and four at setting 16. The wider NMOS gives the inverter's
falling output the rising output's delay. s15 uses only data and data_b, and tx_segdrv carries the
same inverter on five of the other six lines as a load, with nothing behind it but its route.

With tx_ser8 driving tx_driver's input stage (every element on a segment line, the rest of the
driver being behind the segment cells' line inverters), the eight lines cross within 2.1 to 2.2 ps
of each other at tt, 5.8 to 6.4 ps at slow and 2.1 ps at fast, at settings 1, 8 and 16 alike
(tests/test_driver.py, one transient a corner with the setting stepped between words, schematic, in
the clean-clone run of commit a90fbfd). The test now takes a 15 ps step in place of 5 ps, which
reads 2.4 ps at fast and moves no other figure by more than 0.2 ps (clean-clone run of commit
3806e70). The rising lines spread by 2.0 to 2.1 ps at tt and 4.0 to 4.4 ps at slow, the falling ones by 1.1
and 5.7 to 6.4 ps. Each line leaves its final tx_mux2 through an output inverter whose PMOS (1.68
um against 1.0 um NMOS) is set so that the rising and the falling lines cross mid-rail together:
at 1.6 um the falling lines led, and the lines were 5.5 ps apart at tt and 11.3 to 11.6 ps at slow
(Design failures, Retimed lines' rising and falling edges apart). At slow what is left is the
falling lines' own spread, from data to fall_b, so the 5 ps rule is met at tt and fast and missed at
slow, where the test lists its figure.

Segment cells
-------------

tx_segctl serves s8, s4, s2a, s2b and s1. Its enables (drive, shunt, up, down) are gated by drv_en
and decoded statically into one select per mux input. Each of the six requests (pu, pub, pd, pdb,
sh, shb) is a row of transmission gates on a common node, of which exactly one is on: one for each
shared line the modes can use, and one that passes a static level when the segment does not drive.
Each line reaches the rows through the cell's own line inverter, and two inverters follow the row,
a small one and one sized for the pre-driver input and its route.

In the sh and shb rows the small gate is a plain inverter of the mux node, 1.2/1.2 um in sh and
2.4/1.2 um in shb, so the device that turns the shunt on is as wide as the one that turns it off or
wider. A shunt that overlaps its own leg's pull-up or pull-down only drives the decoupled vmid, so
the row does not wait for the leg to turn off, and the shunt of a one-bit run keeps its whole UI.
The rows used to NAND (sh) or NOR (shb) the mux node with a copy delayed by two minimum inverters,
which kept the shunt off until its leg was off. At tt that delay was about 90 and 120 ps and at slow
twice that, so the shunt of s8, s4, s2a and s1 started 113 to 162 ps after its leg stopped at fast and
never conducted on some one-bit runs at tt and slow (Design failures, Shunt turn-on late behind the
delayed copy). Before that, the first inverters of these rows were skewed and made the turn-on a slow
ramp (Design failures, Shunt of a one-bit run half on).

The output inverters of tx_segctl are 0.75 um into 2.25 um on all four data requests (pu, pub, pd
and pdb) and 5.1 um on sh and shb. The pre-driver inputs they drive are 2.4 to 6.2 um with 8 fF of
route, so the same inverters run at fanout 3 to 5. pub and pdb were once wider than pu and pd, to
make up for the slower stack of the old NOR pre-drivers, and on inverter pre-drivers that only put
the pull-down of every leg of s8 and s4 18 ps ahead of its pull-up (Design failures, Segment
requests skewed for the NAND and NOR pre-drivers). The transmission gates are 0.15/0.3 um, except in
the sh and shb rows, which stay 0.3/0.6 um (Design failures, Shunt of a one-bit run lost with
narrower shunt gates).

s15 only drives and has its own cell, tx_segdrv, with the same gates on its four rows. s15 is the
late half of the pad-edge stagger. tx_segdrv has two transmission gates on each request node against
five in tx_segctl and runs 20 ps ahead of it, so a slower s15 pre-driver input did nothing for the
edge (Design failures, Pad-edge stagger lost in the segment cells). The delay sits in the first
inverter after each row (0.25 um PMOS, 0.15 um NMOS of 0.2 um length), and its 2.25 um output
inverters keep sharp edges into the pre-driver. The PMOS is as weak as the NMOS, so each request is
late on both edges: its rising and falling edges lie within 12 to 16 ps of each other at tt and
fast and within 21 ps at slow (tx_driver at setting 16 into 100 ohm, 30 bits of PRBS7, crossings of
vdd/2 after the data line). Both pads' s15 therefore switch together at every transition, so
one pull-up of the pair is on all through the crossing and the vddtx current has no gap (Design
failures, Supply ripple into the channel from a one-sided stagger). Weak output inverters gave slow
request edges, which the skewed last inverters of the pre-driver turned into shorter on-times of
s15, and a one-bit pulse lost 136 ps at slow. The stagger is steep in these widths: a mid inverter
with a 0.16 um NMOS length gave 54 ps at tt, 0.2 um with a 3.4 um output 62.6 ps, and the staggers
that gave 54 to 64 ps at tt left 0.05 to 0.105 UI of data-dependent jitter at slow on the calibrated
codes (driver deck of tests/test_driver.py, PRBS7), so the edge is 54.3 ps at tt and its window is a
listed miss there.

Pre-drivers
-----------

Each segment and pad has its own pre-driver on vdd, and from a line to a finger gate every stage is
an inverter or a transmission gate on a static select, the same four after the segment cell on
every path: an input inverter, a transmission gate, and a taper of two inverters.

* The input inverter (tu1 for the pull-up request, td1 for the pull-down) drives one transmission
  gate and one stage-a inverter for each finger, at fanout 4 in tx_predrv_trim8, tx_predrv_trim4
  and tx_predrv_fixed and at fanout 8 in tx_predrv_trim, whose s15 is the late half of the stagger.
* Each finger's code bit selects its request or the finger's static off level. The transmission
  gate passes the request when the bit is set, and a small device holds the finger's own node at
  its off level when it is clear (a PMOS to vdd for a pull-up finger, an NMOS to vss for a pull-down
  one), as tx_segctl does for the segment. The code complements come from six small inverters in
  each cell. The base fingers ub and db, the fixed segments and the shunt chains have their
  transmission gate tied on, so every path has the same stages.
* Stage a is a balanced inverter at fanout 4 into the last inverter, and its transmission gate is
  as wide as it is.
* The last inverter drives the finger gate. Its turn-on device has 1 um of NMOS strength for each
  10 fF of gate and route, and its turn-off device is 2.0 to 2.4 times as strong (tuned per cell,
  given beside each device), which gives break-before-make. For a pull-up finger that is a narrow
  NMOS and a wide PMOS, for a pull-down finger the other way round. For example, bit 5 of the s8
  pull-up has a 2.8 um NMOS and an 11.0 um PMOS for its 24 fF gate and 4 fF route.

The shunt chains are three balanced inverters and a transmission gate tied on, with their input
inverter at fanout 3.5 in s8 and s4 and 5 in the fixed cell, so the shunt of a leg follows its drive
on both edges at tt and fast. A shunt that overlaps its own leg only drives the decoupled vmid, but
the charge it draws falls in the wrong bit. tx_predrv_trim has no shunt chain, because s15 has no
shunt gate.

s1 uses tx_predrv_fixed, the pre-driver sized for s2a and s2b, although its shunt gates are 45 um
against their 90 um. Its shunt chain therefore drives half the load of theirs and draws as much as
s15's whole pre-driver when it switches (1.12 mW at tt and setting 16 on the strong track, energy
bench in the whole run of commit 163b731). We keep the s2 chain, because the energy row is taken at
tt, which now calibrates onto the nominal track, and there s1 drives at setting 16 and its shunt
chain does not switch. s1 shunts at the odd settings of the nominal track and at setting 16 only on
the strong and weak tracks (fast, and slow at -40 C). A chain at half width would save about half of
that power at those settings, but s1 would then need a pre-driver cell of its own whose edges are
tuned again against the dead-time and shunt-edge tests at every corner, where s1 already has the
worst dead time at slow (17.9 ps).

Since both edges of a leg now come through the same stages, the overlap and dead time of a leg
track over the corners far better than before (26.8 ps of overlap at fast and 115.5 ps of dead time
at slow on the NAND and NOR pre-drivers with tx_seglate). What is left is the move of the fingers'
thresholds on their gate swing, 16 to 24 ps from fast to slow in the trimmed segments (Design
failures, Pre-driver crossings spread over the corners), and at slow the shunt gate's weak drive near
vdd/2 (Design failures, Shunt edges at slow).

Supply balance
--------------

A transition bit draws more from vddtx than a non-transition bit of the same DC current, because it
also charges the pads, the inner nodes and the shunt nodes, and on the strong track at setting 16 a
non-transition bit also lacks (15/32)^2 of the DC current. A transition after a transition draws more
than one after a non-transition bit, so tx_driver holds two tx_balance instances. The steady set
(xbal_s) is switched by trans_b and bleeds on every non-transition bit. The trans_steady set
(xbal_ts) is switched by its class line and bleeds on a transition after a non-transition bit. A
transition after a transition draws the most and gets no bleed.

The first non-transition bit of a run and the later ones draw nearly the same charge once the legs
switch in the shunt gates' window, so one set serves both. With three sets (one each for a
non-transition bit after a transition and after a non-transition bit) the two classes drew 2.369 and
2.316 pC at tt and 25 C at codes 0, and 1.989 and 1.947 pC at fast and -40 C, and the best codes of
the two sets were within two steps of each other. Forcing them equal in the superposition of the same
runs raised the predicted worst ripple of the nominal track from 7.41 to 7.77%, of the strong track
from 3.43 to 4.47% and of the weak track from 6.13 to 6.43% (balance table runs of commit d1e7add,
extracted output stage, 28 runs at the seven points).

Each set is four binary legs of 2^n units, a unit being a 1 um by 16.9 um rppd and a 2 um NMOS switch
(about 0.25 mA, 0.1 pC a bit, at tt), from vddtx to vss and clear of both pads. The codes come from
rtl/balance_table.mem, one 4-bit code a set, by setting and shunt track, and reach the cell as
bs[3:0] (bal_code[3:0]) and bts[3:0] (bal_code[7:4]).

The path from a set's line to a leg's gate has the stages and inversions of the shunt-gate path (the
line inverter of tx_segctl, its shunt select, its two output inverters, then the pre-driver's input
inverter, its code select and its two-inverter taper): a line inverter, a select gate tied on, two
inverters, an input inverter, a code select for each leg and two inverters. Six inversions leave each
leg conducting while its line is high. The code select is a transmission gate on the leg's code bit
with a minimum NMOS that holds the leg's stage a low while the bit is low, as in the pre-drivers, so a
leg at code 0 never switches. The shared arm node then carries only the junctions of the selects that
are off. Before, every code stage was a NOR2 of the arm node and the inverted code bit, so each set's
arm node drove all 15 units (13.5 um of gate) whatever its code.

The load of the arm node grows with each select that is on (by estimate about 20 fF at code 0 and
50 fF at code 15), so the input inverter is strong (6.8/3.4 um) and the delay sits ahead of it, in the delay stage
(1.2/0.9 um at L = 0.24 um) and the next one (2.4/1.2 um at L = 0.26 um). The delay stage's input load
sets the turn-on and its NMOS the turn-off, and both were set on copies of the supply bench's deck
cut to 12 ns (steady set at code 15, zqcal's codes, extracted output stage). A leg then turns on
within 4 ps of s8's shunt NMOS gate at tt and 25 C and at fast and -40 C and up to 10 ps after it at
slow and 105 C. It turns off within 4 ps of the shunt gate at tt, 11 ps at slow and 3 ps at fast.
With leg 3 alone (code 8) at tt it turns on 5 to 9 ps and off 11 to 13 ps ahead of the shunt gate.
An input inverter of 3.4/1.7 um at L = 0.15 um put both edges within 7 ps at code 15 but a lone leg 0
42 ps ahead, and a wider second stage moved the turn-on by up to 46 ps, because the delay stage's
1.2 um PMOS at L = 0.26 um drives it.

At setting 16 the table takes codes (9, 2) (steady, trans_steady) on the nominal track, (13, 1)
on the strong one and (11, 3) on the weak one, fitted with tx_driver into the channel. Superposition
of its runs predicts a worst ripple of 5.12% on the nominal track (tt and -40 C), 5.22% on the strong
track (fast and 105 C) and 5.80% on the weak one (slow and -40 C), and the supply bench on those
codes reads 4.29 to 6.23% at the six points of the ripple row (balance table runs, 21 runs and
4,334 CPU s, and signoff sim supply at tt, slow and fast, extracted output stage).

The table's codes are chosen on the charge of every bit, not on class means. Within a class the bits
still spread by 2 to 5% with the bits further back, and that spread is what the ripple row has left
(see Results).

One-bit runs of non-transition bits showed a limit of the full-rate line timing. In shunt mode the
txp half of a leg left drive on the falling edge of rise or fall and the txn half on the rising edge
of rise_b or fall_b, which went through one PMOS of a NAND in tx_segdata. At slow and -40 C that edge
came about 140 ps later, so the txn half left drive near mid-UI and the deemph bench read setting 16
at -4.60 dB on an isolated bit (Design failures, Isolated-bit de-emphasis against dead time in
tx_segdata). The retimed lines cross together, and the isolated bits now read within 0.34 dB of
nominal at slow and -40 C (deemph bench at that point, extracted output stage).

Results
-------

All figures come from the schematic at tt unless they say otherwise.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - run
   * - segment logic power, setting 16
     - 1.016 mW on the inverter pre-drivers (1.138 mW on the NAND and NOR pre-drivers, 1.449 mW
       before the sizing for power)
     - make driver-power, tt, 127 bits of PRBS7 after 8
   * - pre-driver data chains, shunt-gate chains, output stage
     - 2.077 mW, 4.789 mW, 9.185 mW on the inverter pre-drivers (2.463, 4.599 and 9.557 mW on the
       NAND and NOR pre-drivers), against the plan's 2.5 mW and 3.0 mW for the two chains
     - same target, schematic
   * - pre-driver data chains and shunt-gate chains in tx_top, on zqcal's codes 26/21 and the
       nominal track
     - 2.977 mW and 4.598 mW, 1.006 mW for the segment logic and 0.289 mW for tx_balance's logic
       on the same vdd, and 1.931 mW in tx_balance's legs; both chains are over the plan (6.820 and
       2.752 mW, tx_balance 0.458 and 2.603 mW, on the strong track and 32 bits before)
     - energy bench, tt, 128 bits, extracted output stage, each block's supply pins metered and the
       pre-drivers' share split by the channel currents of their PMOS (whole run of commit 3c0a861)
   * - devices of tx_driver and tx_top
     - 2000 and 3061 with the two gated tx_balance sets and no load inverter on trans_b in tx_segdrv,
       of which 1964 and 3025 are MOSFETs (PSP instances), 2002 and 3063 with that inverter. 2086 and 3267 with the three sets before (2046 and 3227 MOSFETs), 1948 and 3129
       with tx_balance keyed on trans_b, 1644 and 2825 on the NAND and NOR pre-drivers and tx_seglate
     - counted from the netlists of commit acdded3 by the same bench's device count (MOSFETs by a
       flattening of the same netlists)
   * - worst overlap of pull-up and pull-down, every leg of both pads, settings 16 and 15
     - 4.0 ps at tt, 0.4 ps at slow, 7.6 ps at fast (s2a and s2b in the split pair of setting 16;
       s15, s8 and s4 at 4.1 to 5.0 ps). On the NAND and NOR pre-drivers with tx_seglate it was 23.2, 0 and
       26.8 ps, s1 worst
     - tests/test_driver.py::test_break_before_make, SHORT_RUNS_HELD, 28 bits, inverter pre-drivers
   * - worst dead time, same legs
     - 5.2 ps at tt, 17.8 ps at slow (s1; s4 16.3 ps, the others 9.1 to 14.0 ps), 3.4 ps at fast
       (57.2, 115.5 and 39.0 ps on the NAND and NOR pre-drivers)
     - tests/test_driver.py::test_dead_time, same run
   * - shunt turn-on against its leg's drive turn-off, furthest either side, s8, s4, s2a and s1
     - 10.9 ps at tt, -33.6 ps at slow (s1, ahead), 13.4 ps at fast (-63.7, -75.1 and -46.9 ps on the
       NAND and NOR pre-drivers, whose shunt chains were skewed to turn on early)
     - tests/test_driver.py::test_shunt_edges (shunt_delay), same run
   * - shunt turn-off against its leg's drive turn-on, furthest either side
     - 12.4 ps at tt, -35.6 ps at slow (s4, ahead), 17.1 ps at fast
     - tests/test_driver.py::test_shunt_edges (shunt_release), same run
   * - shunt gates of s8 and s4 at full swing on a non-transition run, setting 16
     - 8 of 8 at tt, slow and fast, on sn and sp of both pads (6 and 4 of 7 at tt, 2 of 7 at slow
       and 7 of 7 at fast before, with the last run outside the record at slow)
     - tests/test_driver.py::test_shunt_gate_on_every_run, SHORT_RUNS_HELD, 28 bits
   * - supply ripple at setting 16 into the channel, -40 and 105 C
     - 5.71% and 4.39% at tt, 6.23% and 4.29% at slow, 4.60% and 5.13% at fast, extracted output
       stage; the three tt mismatch samples 4.14 to 5.11%
     - benches/supply.py, 127 bits of PRBS7, tx_driver into the channel with its receiver and quiet
       aggressor lines (signoff sim supply at tt, slow and fast, 2,817 CPU s for the fifteen points)
   * - pad edge, 20 to 80%
     - 54.3 ps at tt, 75.5 to 75.8 ps at slow, 38.2 ps at fast (65.5 to 67.0, 92.2 to 93.6 and 47.8 to
       49.2 ps with tx_seglate)
     - tests/test_driver.py, setting 0, 18 bits

The output stage draws 0.61 mW more at tt. On each non-transition bit after a transition the leg
and its shunt now both conduct for 60 to 130 ps, and in that time vddtx drives vmid, which the other
pad's shunt returns to vss. That share was not measured apart. The shunt-gate chains take 0.30 mW more,
because they now reach full swing on every one-bit run. The delayed shunt rows, when they were
added, took 0.058 mW more than the skewed rows and the shunt-gate chains 0.957 mW more. The power is still over the 0.5 mW allocation. Most of it goes into the loads the logic must
drive, which are the pre-driver inputs and their routes, the shared lines and the rails behind them.
The wire-load estimates alone take 0.29 mW at setting 16. The pre-driver inputs took about 0.16 mW
with one pre-driver for s15, s8 and s4, and the smaller s8 and s4 inputs saved 0.044 mW of it
(Design failures, Segment logic power over its allocation).
