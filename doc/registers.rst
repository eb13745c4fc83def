tx_digital registers
====================

The register block of tx_digital sits on a plain parallel port in the clk_word domain. A write
takes effect on the rising edge of clk_word at which ``reg_we`` is high, with ``reg_addr`` and
``reg_wdata`` held for that edge. Reads are combinational from ``reg_addr``. Unused bits read as 0
and are ignored on writes. CONTROL is written whole, so a write that requests a recalibration must
also carry the data source, pattern and override as they are to stay.

Register map
------------

.. list-table::
   :header-rows: 1
   :widths: 8 16 14 14 48

   * - Address
     - Name
     - Access
     - Reset
     - Contents
   * - 0x0
     - CONTROL
     - read/write
     - 0x0002
     - recalibration request, data source, pattern, error-count clear, code override, PRBS polarity
   * - 0x1
     - DEEMPH
     - read/write
     - 0x0000
     - de-emphasis setting and swing, written together and checked as a pair
   * - 0x2
     - FIXED_WORD
     - read/write
     - 0x00FF
     - the 16-bit word sent when CONTROL.pattern is 3, bit 0 first
   * - 0x3
     - OVERRIDE
     - read/write
     - 0x2020
     - driver codes and shunt track used while CONTROL.override is set
   * - 0x4
     - CODES
     - read only
     - 0x2020
     - driver codes and shunt track in use
   * - 0x5
     - REPLICA
     - read only
     - 0x2020
     - replica codes, the trial codes during a search and the results after it
   * - 0x6
     - STATUS
     - read, write 1 to clear bits 6 and 8
     - 0x0000
     - calibration, sequencer and checker status, lock-lost and refused-write flags
   * - 0x7
     - ERROR_COUNT
     - read only
     - 0x0000
     - checker errors counted while locked, saturating at 0xFFFF
   * - 0x8 to 0xF
     - none
     - none
     - reads 0
     - every write is refused, and none reaches the register at 0x0 to 0x7

Fields
------

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Register
     - Bits
     - Field
   * - CONTROL
     - 0
     - ``recal``: writing 1 requests a calibration run. It is taken in driver on and in the error
       state, and ignored in the other states. Reads 0.
   * - CONTROL
     - 1
     - ``pattern_en``: 1 sends the generator's words, 0 sends ``data_in``.
   * - CONTROL
     - 3:2
     - ``pattern`` of generator and checker: 0 PRBS7, 1 PRBS15, 2 PRBS31, 3 FIXED_WORD.
   * - CONTROL
     - 4
     - ``error_clear``: writing 1 clears ERROR_COUNT. Reads 0.
   * - CONTROL
     - 5
     - ``override``: 1 drives ``pu_code``, ``pd_code`` and the shunt track from OVERRIDE instead of
       the calibration.
   * - CONTROL
     - 6
     - ``prbs_invert``: 1 inverts PRBS15 and PRBS31 in both generator and checker. Reset 0.
   * - DEEMPH
     - 4:0
     - ``setting``, 0 to 16. Setting k makes k/32 of each pad's conductance neutral on
       non-transition bits.
   * - DEEMPH
     - 10:8
     - ``swing``: segments parked in permanent shunt, one bit each (below).
   * - OVERRIDE, CODES
     - 5:0, 13:8
     - pull-up code, pull-down code
   * - OVERRIDE, CODES
     - 15:14
     - shunt track: 0 nominal, 1 strong, 2 weak. 3 is decoded as nominal.
   * - REPLICA
     - 5:0, 13:8
     - ``rep_pu_code``, ``rep_pd_code``
   * - STATUS
     - 0
     - ``cal_done``: the last run passed all three steps and the codes and the track were copied.
       It is set from the cycle the run ends and cleared when the next run starts.
   * - STATUS
     - 1
     - ``cal_fail``: the last run hit either end of the code range, failed the shunt step (bounds
       that can't both hold, or zq_pd not above tap_lo, as an open shunt copy leaves it) or was
       aborted by a time-out.
   * - STATUS
     - 2
     - ``timeout``: the last run was aborted by the sequencer's time-out. Every new run clears it,
       so a good run after a time-out reads 0 here without a reset.
   * - STATUS
     - 3
     - ``drv_en``
   * - STATUS
     - 4
     - ``cal_busy``: a run is in progress, in any of its three steps. It equals ``rep_en``.
   * - STATUS
     - 5
     - ``chk_locked``: the checker is locked to the pattern on ``chk_data`` (Error checker below).
   * - STATUS
     - 6
     - ``lock_lost``: the checker lost its lock on errors since the flag was last cleared. Write 1
       to clear it. A loss on the same clk_word edge as the clear leaves it set.
   * - STATUS
     - 8
     - ``refused``: a write was refused since the flag was last cleared. Write 1 to clear it.
   * - STATUS
     - 14:12
     - sequencer state (below)

Swing and refused writes
------------------------

The swing field parks segments in permanent shunt. A parked segment has its shunt enable high and
drive, up and down low, so it shunts to vmid on every bit and the output impedance stays the same.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Swing bit
     - Parks
     - Swing removed
   * - 0
     - s1
     - 1/32
   * - 1
     - s2b
     - 2/32
   * - 2
     - s4
     - 4/32

A write is refused when it asks for something the hardware can't build. A refused write changes
nothing and sets STATUS.refused. The rules are:

- DEEMPH with a setting above 16.
- DEEMPH with a swing that parks a segment which the setting's row of any track in the decode table
  (rtl/deemph_table.mem) uses in shunt, split-up or split-down mode. A parked segment that every
  track's row only drives is fine. The check covers all three tracks so that a recalibration, which
  can move the codes to another track, never turns an accepted pair into one that can't be built.
- Any write to CODES, REPLICA, ERROR_COUNT or an unmapped address (0x8 to 0xF). Writes are
  decoded on all four address bits, so a write to 0x8 never reaches CONTROL.

For example, setting 16 shunts s4 and splits s2a up against s2b down on the nominal track, and the
weak track shunts s1 as well, so setting 16 is accepted only with swing 0. Setting 0 drives every
segment, so every swing is accepted with it. Of the 256 pairs of swing 0 to 7 and setting 0 to 31,
43 are accepted. Note that a
parked segment also deepens the de-emphasis of the setting, because the setting's neutral share is
taken from a smaller swing. The specification's rows are all taken at full swing.

Error checker
-------------

prbs_chk checks ``chk_data`` against the pattern that CONTROL selects, and the same rule holds for
every pattern. While seeking, a PRBS checker loads its register from the received bits and compares
each bit with the prediction from the bits before it, and the FIXED_WORD checker compares each word
with FIXED_WORD. Four clean words in a row lock it. Once locked, a PRBS checker runs its register on
its own, so each received bit error counts once in ERROR_COUNT, and a word with eight or more errors
drops the lock. A word of seven errors keeps it. Errors are counted only while locked, including
those of the word that drops the lock, and a word's errors reach ERROR_COUNT one clk_word cycle after
the word is compared. ERROR_COUNT saturates at 0xFFFF and holds there until CONTROL.error_clear.
For example, in the logic bench (``signoff sim signoff/sst_tx.toml logic`` on commit 31f2d13, RTL
in Icarus), a word of seven errors and then one of eight read 15, and 70,000 errors at seven a word
read 63,000 after the first 9,000 words and 0xFFFF at the end. The same bench with a wrapping count
read 0x1170.

Some inputs can't be checked, so they never count as clean:

- An all-zero history in a PRBS pattern, because the register would predict zeros forever.
- A FIXED_WORD of 0x0000 or 0xFFFF, because a stuck line would match it.

A dead loopback or an idle driver therefore never locks the checker in any pattern or polarity.

A change of pattern or of PRBS polarity drops the lock without counting errors, and the checker
locks again after four clean words of the new pattern, so the words still in flight from the old
pattern are never counted. This drop does not set STATUS.lock_lost. A drop on errors does, and the
flag stays set until a write of 1 to STATUS bit 6 clears it, even after the checker has locked
again. For example, a one-bit slip in the loopback drops the lock and regains it in the logic bench,
with 9 to 27 errors counted, and leaves STATUS.lock_lost set. If a drop and a clear fall on the same
clk_word edge, the flag stays set.

The generator restarts from all ones on every change of pattern and sends bit 0 of each word first.
With ``prbs_invert`` at 0 it sends every pattern as its register steps it, with the tap XOR shifted
into stage 1 and sent as the output bit. With ``prbs_invert`` at 1 the sent bits of PRBS15
(x^15 + x^14 + 1) and PRBS31 (x^31 + x^28 + 1) are inverted, which is the polarity that ITU-T O.150
specifies for those two patterns and that test equipment set to them expects. PRBS7 and FIXED_WORD
are never inverted. The checker applies the same inversion before it checks. The first bytes after
a restart are:

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Pattern
     - ``prbs_invert``
     - First eight bytes (first bit in bit 0)
   * - PRBS15
     - 0
     - 00 40 00 30 00 14 00 0F
   * - PRBS15
     - 1
     - FF BF FF CF FF EB FF F0
   * - PRBS31
     - 0
     - 00 00 00 70 00 00 00 3F
   * - PRBS31
     - 1
     - FF FF FF 8F FF FF FF C0

Sequencer
---------

After ``por_n`` is released and synchronised to clk_word, the sequencer waits 1024 clk_word cycles
for the references to settle, then starts zqcal. zqcal runs the pull-up step and then the pull-down
step on the replica's own codes, and then the shunt step, which picks the shunt track. When all three
pass, the driver codes and the track are copied on one clk_word edge, the replica is switched off,
and 16 cycles later ``drv_en`` goes high. The segment enables and the balance code are decoded from
the track on its way into the register that holds it beside the codes, so the codes and their
track's row reach the driver on the same edge, after a recalibration and an override alike. A normal
run takes 1217 clk_word cycles (7.8 us) in the Icarus runs of sst_tx.zqsearch on the four replica
tables, of which the shunt step takes 192.

.. list-table::
   :header-rows: 1
   :widths: 10 20 70

   * - State
     - Name
     - What happens
   * - 0
     - settle
     - waits after reset
   * - 1
     - cal start
     - pulses zqcal's start for one cycle
   * - 2
     - zq pull-up
     - pull-up step, time-out after 8192 cycles in the state
   * - 3
     - zq pull-down
     - pull-down step, time-out after 8192 cycles in the state
   * - 7
     - shunt track
     - shunt step, time-out after 1024 cycles in the state
   * - 4
     - replica off
     - waits 16 cycles with the replica off
   * - 5
     - driver on
     - ``drv_en`` high, data runs
   * - 6
     - error
     - ``drv_en`` low, waits for CONTROL.recal

The time-out counts the cycles that seq spends in the step's state. In the logic bench
(``signoff sim signoff/sst_tx.toml logic`` on commit d7b5481) a normal run spends 513 of them in the
pull-up state (zqcal's 512 and the cycle in which seq sees the pull-down step start), 512 in the
pull-down state and 192 in the shunt state. A step whose end falls on the last cycle of its time-out
has passed, so a pull-up time-out of 513 cycles and a shunt time-out of 192 let a normal run through,
and 512 and 191 abort it.

A failure during bring-up (either end of the code range, a failed shunt step, or a time-out that
aborts zqcal) ends in the error state with the driver off, the codes at their reset value of 32 and
the nominal track. A recalibration requested in driver on keeps ``drv_en`` high throughout. If it
fails, the sequencer returns to driver on with the codes and the track it had, and STATUS shows the
failure. The sequencer never resets the dividers, because
clk_word comes from them. A missing ckin stops every clock of the logic, so the logic can't report
it.

Calibration details
-------------------

``comp_clk`` is clk_word divided by 8 and runs only during a run. Each decision skips one comp_clk
period after a code change (parameter SETTLE) and then takes the majority of three comparisons
(parameter COMPARES). A step searches once with each comp_swap polarity. Each search is a 6-bit
successive approximation followed by one-LSB steps until the decision flips, and the flip points of
the two polarities are averaged. The comparator offset cancels in the average, so the code lands
within one LSB of the balance. The shunt step then takes four decisions on the NMOS comparator, the
weak and the strong bound with each comp_swap polarity, and a bound counts only where both
polarities agree. Two decisions on the PMOS comparator follow, zq_pd against tap_lo with each
polarity, and both must find zq_pd above the tap (see Shunt track step in ZQ calibration).

The logic bench runs the calibration in Icarus on the replica tables in tests/cases, which are
schematic runs of tx_replica and tx_zqref, with an offset of 0, +8 and -8 mV on both comparators of
the replica model. Its replica model answers a comparison clocked within 2.2 ns of a code change with
the old code's decision (tx_comp's decision time at slow is 2.17 ns in the zcal bench), and counts
every such comparison that falls inside a vote, which the bench requires to be none. Every bring-up
is run a second time with one comparison of each vote inverted, and it must find the same codes. An
open or shorted reference must end its step at code 0 or 63 within 256 clk_word cycles, with the
fail flag set and the time-out flag clear. Swapped bound taps and a comparator stuck high in the
shunt step must fail that step within 160 cycles, in a bring-up and in a recalibration, and a
shunt time-out shorter than the step must end it with the time-out flag set. An open shunt copy
must fail the step in its last two decisions, after 128 and within 224 cycles, on all four tables
with both comparators at 0 and at 8 mV either way, in a bring-up and in a recalibration. The shunt step then
runs on all four tables with offsets of the NMOS comparator up to 12 mV either way and half a
millivolt either side of each bound's distance from the pin, and it must pick the track of the rule
in ZQ calibration (Shunt track step) and never fail, unless the offset is too large for the pull-up
step to find both flip points, which must fail the run. A comparator stuck high in the shunt step
while the pull-up step saw a negative offset must fail it as well. With 12 mV on both comparators
the slow table's pull-down step runs out of codes, because its pin at code 63 sits only 11.7 mV
below the tap, and the bring-up must end in the error state. At setting 6, where each
track has a row of its own, recalibrations from the slow table to the fast one and back, and to slow
at -40 C and back, must each change the codes, the track, the enables and the balance code on one
clk_word edge. The tables give the nominal track at tt and slow, the strong one at fast and the weak
one at slow and -40 C. The fast table's pin sits 3.4 mV below the strong bound, so 8 mV of offset
either way splits the two polarities there and the step takes the nominal track. The bench found the
same codes at all three offsets:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Pull-up balance
     - Pull-up code
     - Pull-down balance
     - Pull-down code
   * - tt
     - 25.75
     - 26
     - 20.76
     - 21
   * - slow
     - 51.40
     - 52
     - 51.52
     - 52
   * - fast
     - 7.55
     - 8
     - 7.70
     - 8
