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
schematic, one run a corner). When the three words had a 20 ns run of their own and the PRBS7 words
another, and tx_mux2's output PMOS was 1.6 um, the slow figure was 0.259 UI.

Each tx_mux2 inverts, so the decode hands every multiplexer the complement of its line's function,
and a complement line comes from a multiplexer of its own fed with the other function, never from an
inverter after one. The eight lines and three class lines then change on the same ck edge through
the same latch, transmission gate and output inverter. The decode has the whole 2 UI slot to settle,
which leaves room for the later 3 Gb/s mode.

The three class lines carry the class of a bit from the bit, the one before it and the one before
that (prev_even for an even bit, prev_odd for an odd one): steady_trans (a non-transition bit after a
transition), steady_steady (a non-transition bit after a non-transition bit) and trans_steady (a
transition after a non-transition bit). Each has its own multiplexer and runs to the output stage
with its route. tx_balance still keys on trans_b in this design, so nothing loads the class lines yet.
Each class line is one AOI33 gate on the buffered streams, so it is no deeper than the segment
lines.

Every segment cell takes each of the eight lines through one 1.0/0.8 um inverter of its own, so a
line carries six identical inverters and 15 fF of route at every setting. Before, the data line
carried ten selected rows at setting 1 and four at setting 16. The wider NMOS gives the inverter's
falling output the rising output's delay. s15 uses only data and data_b, and tx_segdrv carries the
same inverter on the other six lines as a load, with nothing behind it but its route. tx_balance's
input chain sits at the end of the segment cells, so its 5 fF route to the legs hangs on its own
armed net and trans_b sees only its first inverter.

With tx_ser8 driving tx_driver's input stage (every element on a segment line, the rest of the
driver being behind the segment cells' line inverters), the eight lines cross within 2.1 to 2.2 ps
of each other at tt, 5.8 to 6.4 ps at slow and 2.1 ps at fast, at settings 1, 8 and 16 alike
(tests/test_driver.py, one transient a corner with the setting stepped between words, schematic, in
the clean-clone run of commit a90fbfd). The rising lines spread by 2.0 to 2.1 ps at tt and 4.0 to 4.4 ps at slow, the falling ones by 1.1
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

The gates are sized from the pre-driver back. tx_predrv_trim (s15) runs the first two stages of each
input chain at about fanout 5, so its inputs are 2.8 um (up) and 4.4 um (dnb), about a quarter less
than at fanout 4. The s8 pre-driver has 1.7 um (up), 3.4 um (dnb), 5.45 um (sh) and 6.45 um (shb), and
the s4 pre-driver 1.04, 1.88, 2.8 and 3.3 um (Pre-drivers below). These inputs grew by up to 16% with
the break-before-make sizing, and the segment cells were not resized for it. This adds 7 to 22 ps to the pre-driver delay at tt, which was 145 to
213 ps before (driver_power deck with the nodes probed). The output inverters of tx_segctl then work
at about fanout 4 into the pin and its route: 1.9 um for pu and pd, 2.6 um for pub and pdb and
5.1 um for sh and shb. tx_segctl also serves s2a, s2b and s1, so the same inverters drive the
smaller s8 and s4 pins at fanout 2.5 to 3.5. The first inverters are 0.6 and 0.9 um. The transmission gates are
0.15/0.3 um, except in the sh and shb rows, which stay 0.3/0.6 um (Design failures, Shunt of a
one-bit run lost with narrower shunt gates).

s15 only drives and has its own cell, tx_segdrv, with the same gates on its four rows. Its
inverters drive only tx_seglate and are 0.45 and 0.9 um. s15 and s1 then go through tx_seglate, one
more inverter taken from the other phase, so half the conductance turns on one stage late and sets
the pad edge. Its data inverters are 0.55/0.3 um (pu, pd) and 0.7/0.35 um (pub, pdb), a fifth
narrower than at fanout 6. The break-before-make sizing of the pre-drivers turns every finger on
sooner, which shortened the pad edge at tt to 55 ps, and the longer stagger brings it back into its
window. The stagger is steep in these widths: a tenth narrower gave 58 ps at tt and 40% narrower
97 ps (setting 0 deck of tests/test_driver.py). The slower request edges also make s15 and s1 turn on
later against their turn-off, which the s15 pre-driver takes up (Pre-drivers below).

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

Break-before-make is set in the pre-drivers. Every device that turns a finger on, the first-stage
NMOS and second-stage PMOS of the pull-up chain, the first-stage PMOS and second-stage NMOS of the
pull-down chain, and the series stacks of the last NAND and NOR, is sized so that the finger turns on
close to the time the opposite finger turns off at each corner. These devices were 80% of their fanout
size before, which left both fingers of every leg off for 48 to 108 ps at each crossing at slow. The
sizes are tuned per cell, and the notes beside each device give its share of the fanout size. For
example, s15's first pull-up stage has a 1.0 um NMOS (107% of its fanout size) against 0.75 um before,
and its worst dead time at slow fell from 55.9 to 23.7 ps, with 8.0 ps of overlap at fast against none
before. The other legs spread by 25 to 35 ps between fast and slow, more than the 20 ps between the two
limits, so no sizing of this structure meets both, and s1, whose requests pass tx_seglate, is worst
(Design failures, Dead time from the weak turn-on devices of the pre-drivers). The stages are sensitive
to load. Doubling that NMOS instead loaded the tx_seglate inverter ahead of it, slowed the pull-up's
turn-off by 50 ps and gave 59 ps of overlap at tt. The shunt chains are the other way round: their
first stage is strong on the turn-on edge and weak on the turn-off edge, so the shunt starts with or
ahead of its leg's turn-off and a late turn-off only overlaps the next drive.

The smaller cells are a little slower, because the route and the fixed junction edges of the
narrow devices do not scale with the width. In the driver_power deck at tt (24 bits of PRBS7, with
the nodes probed) the s8 pre-driver delay from request to base finger rose from 164 to 210 ps to
176 to 217 ps, and the s4 one from 161 to 206 ps to 183 to 225 ps, against 191 to 235 ps for s15.
The lighter s8 and s4 requests arrive earlier, so the pad edge moves by under 1 ps. The s4 shunt
gate now turns on 1 to 12 ps ahead of the s8 one (4 to 7 ps before). That deck has few one-bit
runs, so the shunt gates on one-bit runs are counted by their own test (Results).

Supply balance
--------------

A transition bit draws more from vddtx than a non-transition bit of the same DC current, because it
also charges the pads, the inner nodes and the shunt nodes. tx_balance, which sits by the output
stage inside tx_driver, makes the difference up with a bleed from vddtx to vss on non-transition
bits. It takes the retimed trans_b line, the line that switches the shunts, so the bleed follows the
segments' own timing. trans_b runs about 350 ps ahead of the pad at tt, so tx_balance delays it
through five inverters and an arming NAND of the held line and a copy two inverters later. The legs
then turn on about 125 ps into the first bit of a non-transition run, where the segments are still
settling into their neutral state, and off about 110 ps into the next transition bit (tt, -40 C).
A transition after a non-transition bit draws about 0.2 pC less than one after a transition, and the
bleed's tail makes up part of that. Each of the four binary legs is 2^n units of a 1 um by 16.9 um
rppd and a 2 um NMOS switch, about 0.25 mA a unit at tt. The code comes from rtl/balance_table.mem
by setting and shunt track.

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
     - 1.138 mW (1.133 mW before the break-before-make sizing with tx_balance in the deck, 1.130 mW
       before tx_balance, 1.072 mW with the skewed shunt rows, 1.449 mW before the sizing for power)
     - make driver-power, tt, 127 bits of PRBS7 after 8
   * - pre-driver data chains, shunt-gate chains, output stage
     - 2.463 mW, 4.599 mW, 9.557 mW (make driver-power run on its own, doc/sweeps.rst; the row gave
       2.308, 4.599 and 7.809 mW before, from a run whose log is not kept, and 2.260, 4.298 and
       7.196 mW before the break-before-make sizing with tx_balance in the deck, 2.191, 4.506 and
       7.275 mW before tx_balance)
     - same target
   * - devices of tx_driver and tx_top
     - 1612 and 2113 (1660 and 2161 before, with the delayed shunt rows and tx_balance)
     - counted from the netlists by the same bench
   * - worst overlap of pull-up and pull-down, every leg of both pads, settings 16 and 15
     - 23.2 ps at tt, 0 ps at slow, 26.8 ps at fast, s1 worst (15.3, 0 and 18.4 ps before the
       break-before-make sizing, s1 worst)
     - tests/test_driver.py::test_break_before_make, SHORT_RUNS_HELD, 28 bits
   * - worst dead time, same legs
     - 57.2 ps at tt, 115.5 ps at slow, 39.0 ps at fast, s1 worst, and s15 at 6.9, 23.7 and 1.3 ps
       (57.3, 107.5 and 40.2 ps before, s15 at 31.4, 55.9 and 18.1 ps)
     - tests/test_driver.py::test_dead_time, same run
   * - latest shunt turn-on after its leg stops, s8, s4, s2a and s1
     - -63.7 ps at tt, -75.1 ps at slow, -46.9 ps at fast, so every shunt starts ahead of its leg's
       turn-off (never on for some one-bit runs at tt and slow and up to 162.5 ps late at fast before)
     - tests/test_driver.py::test_shunt_turn_on, same run
   * - shunt gates of s8 and s4 at full swing on a non-transition run, setting 16
     - 8 of 8 at tt, slow and fast, on sn and sp of both pads (6 and 4 of 7 at tt, 2 of 7 at slow
       and 7 of 7 at fast before, with the last run outside the record at slow)
     - tests/test_driver.py::test_shunt_gate_on_every_run, SHORT_RUNS_HELD, 28 bits
   * - supply ripple at setting 16, -40 C
     - 14.9% at tt (15.6% with the skewed shunt rows, 15.7% with one pre-driver for s15, s8 and
       s4, 15.3% before the sizing for power)
     - benches/supply.py, 127 bits of PRBS7 (signoff sim supply, tt)
   * - pad edge, 20 to 80%
     - 65.5 to 67.0 ps at tt, 92.2 to 93.6 ps at slow, 47.8 to 49.2 ps at fast (63.4 to 64.1, 93.7 to 93.9
       and 44.5 to 45.8 ps before)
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
